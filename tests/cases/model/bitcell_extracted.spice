* Bitcell in the form of its extraction, typed for the model's tests
.subckt sram_bitcell BL BLB WL VDDARRAY VGND VSS
X0 BL WL q VSS sg13_lv_nmos ad=0.1035p pd=1.38u as=57.75f ps=0.73u w=0.15u l=0.16u pre_layout=0
X1 VDDARRAY q qb VDDARRAY sg13_lv_pmos ad=0.1035p pd=1.38u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X2 qb WL BLB VSS sg13_lv_nmos ad=57.75f pd=0.73u as=0.1035p ps=1.38u w=0.15u l=0.16u pre_layout=0
X3 VGND q qb VSS sg13_lv_nmos ad=0.117p pd=1.38u as=57.75f ps=0.73u w=0.3u l=0.13u pre_layout=0
X4 q qb VGND VSS sg13_lv_nmos ad=57.75f pd=0.73u as=0.117p ps=1.38u w=0.3u l=0.13u pre_layout=0
X5 q qb VDDARRAY VDDARRAY sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1035p ps=1.38u w=0.15u l=0.13u pre_layout=0
Cw0 BL VDDARRAY 1.803e-17
Cw1 BL VGND 3.5942e-16
Cw26 q qb 1.1061e-16
.ends sram_bitcell

* sram_footer
.subckt sram_footer VGND RELEASE VSS
XMNSW VGND RELEASE VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XMNCLAMP VGND VGND VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
.ends sram_footer
