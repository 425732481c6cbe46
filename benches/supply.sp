benpnp supply rejection of the resonator output
* Two runs from the same start: a differential input tone, then a VDD tone.
* Both are fitted for the forced tone and the decaying fs/4 ring together.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = 0
* Reset ends once the bias has settled, about 0.4 us after PD release at slow;
* the wakeup deck keeps the sequencer's 16 clocks of reset.
.param t_pd = 20n t_rst = 450.3n t_rst_again = 10
.param input_tone = 5m
.include harness.sp

* differential input tone, 5 mV peak
vinp inp_source 0 sin({vdd/2} {input_tone/2} {tone_hz})
vinn inn_source 0 sin({vdd/2} {-input_tone/2} {tone_hz})
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(outp) v(outn) v(vdd)

* input tone
alterparam input_tone = 5m
alterparam vdd_tone = 0
reset
* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
tran 0.5n 5.6u 0 0.1n uic
wrdata supply_input.txt v(clk) v(inp) v(inn) v(outp) v(outn)

* 20 mVpp supply tone
alterparam input_tone = 0
alterparam vdd_tone = 10m
reset
tran 0.5n 5.6u 0 0.1n uic
wrdata supply_vdd.txt v(clk) v(inp) v(inn) v(outp) v(outn) v(vdd)
.endc
.end
