* dom_or2_1 with fingers, written from the circuit diagram, not by the netlist writer: Z = A+B in evaluate.
* footer in 3 fingers (clk_nf=3), precharge on 2 of them (pre_nf=2), each network transistor in 2 fingers
* (net_nf=2), inverter in 2 fingers; widths: stack 0.6, footer 0.7, precharge 0.4, keeper 0.15 x 0.26,
* inverter 0.42 / 0.56.
.SUBCKT dom_or2_1 A B CLK Z VDD VSS
M1 X CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
M2 X CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
M3 X Z VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
M4 foot CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
M5 foot CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
M6 foot CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
M7 X A foot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
M8 X A foot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
M9 X B foot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
M10 X B foot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
M11 Z X VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
M12 Z X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
M13 Z X VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
M14 Z X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS dom_or2_1
