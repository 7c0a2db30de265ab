VERSION 5.7 ;
LAYER mtable
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.14 ;        # first rule
  # SPACING 0.9 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.15
     WIDTH 3 0.28 ;
  THICKNESS 0.35 ;
END mtable
LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
END via
LAYER mplain
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.3 ;
  SPACING 0.32 ;
  SPACING 0.4 RANGE 3.001 100 ;
END mplain
