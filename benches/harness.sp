* benpnp bench harness
.include ../circuits/benpnp.sp

* supply with an optional tone, through the package resistance, decoupled at the pin
vsupply vdd_source 0 dc {vdd} sin({vdd} {vdd_tone} {tone_hz})
rsupply vdd_source vdd 0.5
csupply vdd 0 1n

* bench reference, VCM = VDD/2, REFP - REFN = vref_dac
vvcm vcm_source 0 {vdd/2}
vrefp refp_source 0 {vdd/2 + vref_dac/2}
vrefn refn_source 0 {vdd/2 - vref_dac/2}
rvcm vcm_source vcm 10
rrefp refp_source refp 10
rrefn refn_source refn 10

* 20 MHz clock, 100 ps edges, 50 ohm source
vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {25n - 100p} 50n)
rclock clk_source clk 50

* power-down and reset as the sequencer drives them, through a cell's output resistance
vpd pd_source 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 100p} 0)
* RST rises again at t_rst_again for 100 ns; only the ring-down deck uses it
vrst rst_source 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + 100p} 0
+ {t_rst_again} 0 {t_rst_again + 100p} {vdd} {t_rst_again + 100n} {vdd} {t_rst_again + 100.1n} 0)
rpd pd_source pd 1k
rrst rst_source rst 1k

* 10 uA bias from a bench PMOS mirror on its own supply
vbench vdd_bench 0 {vdd}
ireference ref_diode 0 10u
xmirror_ref ref_diode ref_diode vdd_bench vdd_bench sg13_lv_pmos w=4u l=2u
xmirror_out ibias ref_diode vdd_bench vdd_bench sg13_lv_pmos w=4u l=2u

* macro with its pin loads
xdut inp inn refp refn vcm clk ibias pd rst q outp outn vdd 0 benpnp
cq q 0 20f
