benpnp ring-down at two impulse amplitudes
* The DAC is idle (REFP = REFN = VCM), so the core rings from one input sample.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = 0
* Reset ends once the bias has settled, about 0.4 us after PD release at slow;
* the wakeup deck keeps the sequencer's 16 clocks of reset.
.param t_pd = 20n t_rst = 450.3n
.param t_impulse = 705n impulse = 0.25
.include harness.sp

* one-sample differential impulse, sampled at the end of the sample starting at 700 ns
vinp inp_source 0 pulse({vdd/2} {vdd/2 + impulse/2} {t_impulse} 100p 100p {25n - 100p} 1)
vinn inn_source 0 pulse({vdd/2} {vdd/2 - impulse/2} {t_impulse} 100p 100p {25n - 100p} 1)
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(outp) v(outn)

* 50 % of full scale
alterparam impulse = 0.25
reset
* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
* End after 38 ring samples, which fit d as closely as 55 did.
tran 0.5n 1.75u 0 0.1n uic
wrdata ringdown_large.txt v(clk) v(inp) v(inn) v(outp) v(outn)

* 10 % of full scale
alterparam impulse = 0.05
reset
tran 0.5n 1.75u 0 0.1n uic
wrdata ringdown_small.txt v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end
