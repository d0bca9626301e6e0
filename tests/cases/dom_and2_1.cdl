* dom_and2_1 written from the circuit diagram of a footed domino AND2, not by the netlist writer:
* precharge and keeper PMOS on the dynamic node X, a two-high NMOS stack on a clocked footer,
* and a two-finger static output inverter. Not derived from any layout.
.SUBCKT dom_and2_1 A B CLK Z VDD VSS
M1 X CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
M2 X Z VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
M3 X A mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
M4 mid B ft VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
M5 ft CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
M6 Z X VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
M7 Z X VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
M8 Z X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
M9 Z X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS dom_and2_1
