benpnp modulator spectrum
* -6 dBFS at 10.078125 MHz, SNDR of the last 2048 decisions in 200 kHz.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = {vref}
* Reset ends once the bias has settled, about 0.4 us after PD release at slow;
* the wakeup deck keeps the sequencer's 16 clocks of reset.
.param t_pd = 20n t_rst = 450.3n t_rst_again = 10
.param amplitude = {vref/4}
.include harness.sp

* -6 dBFS differential tone, 0.5 vref peak
vinp inp_source 0 sin({vdd/2} {amplitude} {tone_hz})
vinn inn_source 0 sin({vdd/2} {-amplitude} {tone_hz})
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(q) v(refp) v(refn)
* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
tran 0.5n 53.28u 0 0.1n uic

wrdata modulator.txt v(clk) v(inp) v(inn) v(q) v(refp) v(refn)
.endc
.end
