benpnp modulator gain and power
* -6 dBFS at 10.078125 MHz, bin 129 of the last 512 decisions.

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
save v(clk) v(inp) v(inn) v(q) v(refp) v(refn) v(vdd_source) v(refp_source) v(refn_source) v(vcm_source) i(vsupply) i(vrefp) i(vrefn) i(vvcm)
* Start from zero, a supply ramp through the pin resistance, because the
* operating point of the powered-down macro does not converge at slow.
tran 0.5n 14.88u 0 0.1n uic
rusage all

* power while converting, from 2.075 us (65 samples after reset) to the end
let power_vdd = -v(vdd_source) * i(vsupply)
let power_reference = -(v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn) + v(vcm_source) * i(vvcm))
meas tran v_dd avg v(vdd_source) from=2.075u to=14.88u
meas tran p_vdd avg power_vdd from=2.075u to=14.88u
meas tran p_ref avg power_reference from=2.075u to=14.88u
let power_mw = 1e3 * (p_vdd + p_ref + 10e-6 * v_dd)
let power_vdd_mw = 1e3 * p_vdd
let power_ref_mw = 1e3 * p_ref
echo "power_mw = $&power_mw"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_ref_mw = $&power_ref_mw"

wrdata modulator.txt v(clk) v(inp) v(inn) v(q) v(refp) v(refn)
.endc
.end
