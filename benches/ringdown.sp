benpnp ring-down at two impulse amplitudes
* The DAC is idle (REFP = REFN = VCM), so the core rings from one input sample.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = 0
* Reset ends once the bias has settled, about 0.4 us after PD release at slow;
* the wakeup deck keeps the sequencer's 16 clocks of reset.
.param t_pd = 20n t_rst = 450.3n
* The small ring comes first, so what RST leaves of it is 25 times smaller,
* relative to the large ring, than the other way round.
.param t_small = 505n impulse_small = 0.05
.param t_rst_again = 1550.3n
.param t_large = 1705n impulse_large = 0.25
.include harness.sp

* one-sample differential impulses, each sampled at the end of its sample
vinp inp_source 0 pwl(0 {vdd/2}
+ {t_small} {vdd/2} {t_small + 100p} {vdd/2 + impulse_small/2} {t_small + 25n} {vdd/2 + impulse_small/2} {t_small + 25.1n} {vdd/2}
+ {t_large} {vdd/2} {t_large + 100p} {vdd/2 + impulse_large/2} {t_large + 25n} {vdd/2 + impulse_large/2} {t_large + 25.1n} {vdd/2})
vinn inn_source 0 pwl(0 {vdd/2}
+ {t_small} {vdd/2} {t_small + 100p} {vdd/2 - impulse_small/2} {t_small + 25n} {vdd/2 - impulse_small/2} {t_small + 25.1n} {vdd/2}
+ {t_large} {vdd/2} {t_large + 100p} {vdd/2 - impulse_large/2} {t_large + 25n} {vdd/2 - impulse_large/2} {t_large + 25.1n} {vdd/2})
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(outp) v(outn) v(rst)

* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
* Each ring lasts 37 samples after the impulse, which fit d as closely as 55 did.
tran 0.5n 2.75u 0 0.1n uic
rusage all
wrdata ringdown.txt v(clk) v(inp) v(inn) v(outp) v(outn) v(rst)
.endc
.end
