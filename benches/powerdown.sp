benpnp power-down supply current
* PD stays high with CLK running at the pin; the current is averaged over the last microsecond.

.param vdd_tone = 0 tone_hz = 10.078125meg vref_dac = {vref}
.param t_pd = 1 t_rst = 1 t_rst_again = 10
.include harness.sp

* quiet input at VCM
vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 50
rinn inn_source inn 50

.control
set num_threads=1
save i(vsupply) i(vbench)
* Start from zero, a supply ramp through the pin resistance, as the other whole-macro decks do.
tran 1n 3u uic
meas tran i_vdd avg i(vsupply) from=2u to=3u
meas tran i_bench avg i(vbench) from=2u to=3u
let idd_ua = -1e6 * i_vdd
let ibias_ua = -1e6 * i_bench - 10
echo "idd_ua = $&idd_ua"
echo "ibias_pin_ua = $&ibias_ua"
.endc
.end
