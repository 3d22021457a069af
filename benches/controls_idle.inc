* CONTROLS HELD AT THEIR RESET STATE THROUGH 1 KOHM
Rhyst hyst_off 0 1k
Rd4 d4 0 1k
Rd3 d3 0 1k
Rd2 d2 0 1k
Rd1 d1 0 1k
Rd0 d0 0 1k
