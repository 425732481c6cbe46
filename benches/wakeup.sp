benpnp wake-up from power-down
* PD falls at t_pd, RST 16 clocks later on a rising edge, as the sequencer drives them.
* The CMFB preset sets the sense capacitors and the CMFB node during power-down,
* so a start with the CMFB node off its level repeats this record (R15).

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = {vref}
.param t_pd = 20n t_rst = {t_pd + 790.3n} t_rst_again = 10
.include harness.sp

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
* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
tran 0.5n 1.7u 0 0.1n uic
wrdata wakeup_nominal.txt v(clk) v(pd) v(outp) v(outn) i(vsupply) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm) v(xdut.vocm) v(xdut.idelay)
.endc
.end
