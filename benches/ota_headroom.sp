OTA headroom at full swing plus DAC kick

* supplies and references
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vpd pd 0 0
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* bias from a 10 uA bench source
ibias vdd ibias 10u
ribias vdd ibias 10meg
xbias ibias pd vbn vbp vbcn vbcp vbcm vocm idelay vdd 0 bias

* OTA and CMFB
xota vgp vgn outp outn cmfb vbn vbp vbcn vbcp pd vdd 0 ota
xcmfb outp outn cmfb vocm vbcm c1 c1b c2 c2b pd 0 vdd 0 cmfb

* buffer with the stored differential voltage swept: vg = out + vocm - vcm -+ vstore/2
vstore store 0 0
egp vgp 0 vol='v(outp) + v(vocm) - v(vcm) - v(store)/2'
egn vgn 0 vol='v(outn) + v(vocm) - v(vcm) + v(store)/2'
ecm cmset 0 vol='(v(outp) + v(outn))/2 - v(vocm) + v(vbcm)'
lcm cmset cmfb 1g

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd outp outn vgp vgn vocm xota.tail xota.foldp xota.foldn xota.sinkp xota.sinkn
* outputs at VOCM -+ 0.28 V (0.19 V swing plus 0.09 V kick) at the ends
dc vstore -0.56 0.56 0.01
let tail = v(xota.tail)
let vdd_now = v(vdd)
let psrc = minimum(vdd_now - v(xota.foldp), vdd_now - v(xota.foldn))
let pcas = minimum(v(xota.foldp) - v(outp), v(xota.foldn) - v(outn))
let ncas = minimum(v(outp) - v(xota.sinkp), v(outn) - v(xota.sinkn))
let nsrc = minimum(v(xota.sinkp), v(xota.sinkn))
let tail_mv = 1000*minimum(tail)
let psrc_mv = 1000*minimum(psrc)
let pcas_mv = 1000*minimum(pcas)
let ncas_mv = 1000*minimum(ncas)
let nsrc_mv = 1000*minimum(nsrc)
let tail_min = vecmin(tail_mv)
let a1 = vecmin(psrc_mv)
let a2 = vecmin(pcas_mv)
let a3 = vecmin(ncas_mv)
let a4 = vecmin(nsrc_mv)
let casc_mv = a1
if a2 < casc_mv
  let casc_mv = a2
end
if a3 < casc_mv
  let casc_mv = a3
end
if a4 < casc_mv
  let casc_mv = a4
end
echo "tail_vds_min_mv = $&tail_min"
echo "cascode_vds_min_mv = $&casc_mv"
echo "pmos_source_vds_min_mv = $&a1"
echo "pmos_cascode_vds_min_mv = $&a2"
echo "nmos_cascode_vds_min_mv = $&a3"
echo "nmos_source_vds_min_mv = $&a4"
* input pair Vgs and DC gain at either end of the sweep
let outd = v(outp) - v(outn)
let vgd = v(vgp) - v(vgn)
let gain = -deriv(outd)/deriv(vgd)
let vgs = (v(vgp) + v(vgn))/2 - tail
let n = length(gain)
let vgs_mv = 1000*vgs[1]
let vcm_in = 1000*(v(vgp)[1] + v(vgn)[1])/2
let gain_lo = db(gain[1])
let gain_hi = db(gain[n-2])
let gain_mid = db(gain[floor(n/2)])
let outp_hi = v(outp)[1]
let outp_lo = v(outp)[n-1]
echo "input_vgs_mv = $&vgs_mv"
echo "input_cm_mv = $&vcm_in"
echo "dc_gain_swing_db = $&gain_lo"
echo "dc_gain_swing_other_db = $&gain_hi"
echo "dc_gain_mid_db = $&gain_mid"
echo "outp_high_v = $&outp_hi"
echo "outp_low_v = $&outp_lo"
.endc
.end
