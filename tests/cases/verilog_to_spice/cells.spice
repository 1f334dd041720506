* ==============================================================================
* cells.spice  Stand-in kit cells for the netlist converter tests
* ==============================================================================
* The pins follow the kit's .subckt lines. The bodies are placeholders,
* except that the flop names the nodes the initial conditions set.

.subckt sg13g2_inv_1 Y A VDD VSS
RY Y VSS 1k
.ends

.subckt sg13g2_buf_1 X A VDD VSS
RX X VSS 1k
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
RY Y VSS 1k
.ends

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
RY Y VSS 1k
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
RH L_HI VDD 1k
.ends

.subckt sg13g2_tielo L_LO VDD VSS
RL L_LO VSS 1k
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
R1 net1 net2 1k
R2 net4 net5 1k
R3 net6 Q 1k
.ends
