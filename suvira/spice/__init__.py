"""ngspice runner and deck templates."""
