benpnp wake-up from power-down
* Three runs: CMFB node started 0.5 V above and below its preset, then a long power-down.
* PD falls at t_pd, RST 16 clocks later on a rising edge, as the sequencer drives them.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = {vref}
.param t_pd = 110n t_rst = {t_pd + 790.3n}
.param cmfb_error = 0.5
.include harness.sp
.ic v(xdut.cmfb) = {vdd/2 + cmfb_error}

* quiet input at VCM
vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(outp) v(outn) i(vsupply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm) v(xdut.vocm) v(xdut.idelay)

* sense node 0.5 V high
alterparam cmfb_error = 0.5
reset
tran 0.5n 2.7u 0 0.1n
wrdata wakeup_high.txt v(clk) v(pd) v(outp) v(outn) i(vsupply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm) v(xdut.vocm) v(xdut.idelay)

* sense node 0.5 V low
alterparam cmfb_error = -0.5
reset
tran 0.5n 2.7u 0 0.1n
wrdata wakeup_low.txt v(clk) v(pd) v(outp) v(outn) i(vsupply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm) v(xdut.vocm) v(xdut.idelay)

* 10 us of power-down
alterparam cmfb_error = 0
alterparam t_pd = 10.01u
alterparam t_rst = 10.8003u
reset
tran 0.5n 12.6u 0 0.1n
wrdata wakeup_long.txt v(clk) v(pd) v(outp) v(outn) i(vsupply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm) v(xdut.vocm) v(xdut.idelay)
.endc
.end
