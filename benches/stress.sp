benpnp Newton-stop stress
* The modulator deck's tone with the sequencer's 16 clocks of reset and a 2 ns step
* limit for 10 us; it must run through.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = {vref}
.param t_pd = 110n t_rst = 900.3n t_rst_again = 10
.param amplitude = {vref/4}
.include harness.sp

* -6 dBFS differential tone, 0.5 vref peak
vinp inp_source 0 sin({vdd/2} {amplitude} {tone_hz})
vinn inn_source 0 sin({vdd/2} {-amplitude} {tone_hz})
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
save v(clk) v(q)
tran 0.5n 10u 0 2n uic
rusage all

* end time and time points, to show that the run went through
let points = length(time)
let end_us = 1e6 * time[points - 1]
echo "end_us = $&end_us"
echo "points = $&points"
.endc
.end
