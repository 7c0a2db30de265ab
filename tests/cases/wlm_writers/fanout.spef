*SPEF "IEEE 1481-1998"
*DESIGN "wlm_fanout"
*DATE "none"
*VENDOR "suvira"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n2
*3 drive1
*4 load1
*5 drive2
*6 load2a
*7 load2b

*D_NET *1 0.0025
*CONN
*I *3:X O *D sky130_fd_sc_hd__buf_2
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *3:X 0.00125
2 *4:A 0.00125
*RES
1 *3:X *4:A 4.5
*END

*D_NET *2 0.004
*CONN
*I *5:X O *D sky130_fd_sc_hd__buf_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:X 0.001
2 *2:1 0.002
3 *6:A 0.0005
4 *7:A 0.0005
*RES
1 *5:X *2:1 3.0
2 *2:1 *6:A 2.0
3 *2:1 *7:A 2.5
*END
