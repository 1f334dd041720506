sequencer started in power-down from its initial conditions at tt
* ==============================================================================
* seq_powerdown_start.sp  Sequencer held in Power-down, then woken
* ==============================================================================
* Run from the repository root after make seq: ngspice -b <this deck>

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/seq/sram_seq.spice
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-3 trtol=1

* supplies
vvddseq vddseq 0 {vdd}
vvddh   vddh   0 {vdd}

xseq clk rst_n pd_req sleep release precharge ready vddseq 0 sram_seq

* 50 MHz clock
vclk clk_src 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk_in 1k
xbclk clk clk_in vddh 0 sg13g2_buf_1

* rst_n high, pd_req low 0.1 ns after the eleventh rising edge
vrst rst_src 0 dc {vdd}
rrst rst_src rst_in 1k
xbrst rst_n rst_in vddh 0 sg13g2_buf_1
vpd pd_src 0 pwl(0 {vdd} 210.10n {vdd} 210.20n 0)
rpd pd_src pd_in 1k
xbpd pd_req pd_in vddh 0 sg13g2_buf_1

* output loads
xl1 nl1 sleep     vddh 0 sg13g2_inv_1
xl2 nl2 release   vddh 0 sg13g2_inv_1
xl3 nl3 precharge vddh 0 sg13g2_inv_1
xl4 nl4 ready     vddh 0 sg13g2_inv_1

.include build/seq/sram_seq_powerdown.ic

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 320n
wrdata build/seq/seq_powerdown_start.txt v(clk) v(pd_req) v(sleep) v(release)
+ v(precharge) v(ready) v(xseq.state_0_) v(xseq.state_1_) v(xseq.state_2_)
+ v(xseq.state_3_)
quit
.endc
.end
