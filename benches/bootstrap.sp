bootstrapped node-A switch
.include ../circuits/resonator.sp
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* A phase, closed one sample in three, 100 ps edges through 100 ohm
* It rises 0.8 ns after the CLK edge that starts the role and falls 0.2 ns after
* the edge that ends it (CLK edges at 10, 35, 85, 110, 160 and 185 ns).
vph ph 0 pwl(0 0 10.8n 0 10.9n {vdd} 35.2n {vdd} 35.3n 0 85.8n 0 85.9n {vdd} 110.2n {vdd} 110.3n 0
+ 160.8n 0 160.9n {vdd} 185.2n {vdd} 185.3n 0 200n 0)
rph ph ctl 100
* estimate: drive inputs and wiring
cctl ctl 0 10f

* B-side phase complement, as the clock generator gives it at typical to slow: it
* falls 0.25 ns after the A phase has risen and rises 0.3 ns after it has fallen
vclr clr 0 pwl(0 {vdd} 11.05n {vdd} 11.15n 0 35.5n 0 35.6n {vdd} 86.05n {vdd} 86.15n 0 110.5n 0 110.6n {vdd}
+ 161.05n {vdd} 161.15n 0 185.5n 0 185.6n {vdd} 200n {vdd})
rclr clr clear 100
* estimate: transmission gates, switches and wiring
cclear clear 0 40f

* switches at channel voltages 0.3, 0.6 and 0.9 V, paired on a drive as the p and n side
vs1 s1 0 0.3
vs2 s2 0 0.6
vs3 s3 0 0.9
rs1 s1 sense1 100
rs2 s2 sense2 100
rs3 s3 sense3 100
rs4 s2 sense4 100
rs5 s1 sense5 100
rs6 s3 sense6 100
xd13 ctl clear drive13 vdd vss resonator_drive
xd24 ctl clear drive24 vdd vss resonator_drive
xd56 ctl clear drive56 vdd vss resonator_drive
x1 a1 sense1 drive13 clear vdd vss resonator_switch
x2 a2 sense2 drive24 clear vdd vss resonator_switch
x3 a3 sense3 drive13 clear vdd vss resonator_switch
x4 a4 sense4 drive24 clear vdd vss resonator_switch
x5 a5 sense5 drive56 clear vdd vss resonator_switch
x6 a6 sense6 drive56 clear vdd vss resonator_switch

* load: node A of one path, 1 pF of MIM to a driven plate
vb b 0 0.6
xl1 a1 b cap_cmim w=25.8u l=25.8u
xl2 a2 b cap_cmim w=25.8u l=25.8u
xl3 a3 b cap_cmim w=25.8u l=25.8u
xl4 a4 b cap_cmim w=25.8u l=25.8u
xl5 a5 b cap_cmim w=25.8u l=25.8u
xl6 a6 b cap_cmim w=25.8u l=25.8u
* on-resistance probe on switches 1 to 3: 2 kohm from 50 mV above the channel
* Switches 4 to 6 have none, so that their turn-on charge comes from the switch alone.
vt1 t1 s1 0.05
vt2 t2 s2 0.05
vt3 t3 s3 0.05
rt1 t1 a1 2k
rt2 t2 a2 2k
rt3 t3 a3 2k

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd ctl clear s1 s2 s3 sense1 sense2 sense3 sense4 sense5 sense6 a1 a2 a3 t1 t2 t3
+ drive13 drive24 xd13.onb xd13.up xd24.onb xd24.up
+ x1.gate x1.top x1.bottom x1.ctrl x1.stack x2.gate x2.top x2.bottom x2.ctrl x2.stack
+ x3.gate x3.top x3.bottom x3.ctrl x3.stack
* Start from zero, because the operating point of the open switches does not converge at slow.
tran 10p 200n uic

* leave the start from zero out of the terminal voltages
let settled = time gt 5n

* read the boost and the resistance at the end of the third closed phase
let vgsmin = 10
let ronmax = 0
let vmax = 0
let peakswitch = 0
let peakindex = 0
let vgbmax = 0
let qmax = 0
let closemax = 0
let openmax = 0
let k = 1
repeat 3
  if k = 1
    let sense = v(sense1)
    let aa = v(a1)
    let tt = v(t1)
    let g = v(x1.gate)
    let top = v(x1.top)
    let bot = v(x1.bottom)
    let ctrl = v(x1.ctrl)
    let stack = v(x1.stack)
    let src = v(s1)
    let twin = v(sense5)
    let drive = v(drive13)
    let onb = v(xd13.onb)
    let up = v(xd13.up)
  end
  if k = 2
    let sense = v(sense2)
    let aa = v(a2)
    let tt = v(t2)
    let g = v(x2.gate)
    let top = v(x2.top)
    let bot = v(x2.bottom)
    let ctrl = v(x2.ctrl)
    let stack = v(x2.stack)
    let src = v(s2)
    let twin = v(sense4)
    let drive = v(drive24)
    let onb = v(xd24.onb)
    let up = v(xd24.up)
  end
  if k = 3
    let sense = v(sense3)
    let aa = v(a3)
    let tt = v(t3)
    let g = v(x3.gate)
    let top = v(x3.top)
    let bot = v(x3.bottom)
    let ctrl = v(x3.ctrl)
    let stack = v(x3.stack)
    let src = v(s3)
    let twin = v(sense6)
    let drive = v(drive13)
    let onb = v(xd13.onb)
    let up = v(xd13.up)
  end

  * boost and on-resistance; every result is preset, because a failed measure keeps its old value
  let vgs = g - sense
  let vgsr = 0
  let ronr = 1e9
  meas tran vgsr find vgs at=184.9n
  let ia = (tt - aa) / 2000
  let ron = (aa - sense) / ia
  meas tran ronr find ron at=184.9n
  meas tran gch find sense at=184.9n
  echo "channel $&gch V: boosted vgs $&vgsr V, ron $&ronr ohm"
  if vgsr < vgsmin
    let vgsmin = vgsr
  end
  if ronr > ronmax
    let ronmax = ronr
  end

  * closing to 90 % of the boost and opening below 0.5 V, from the A phase at mid-rail
  let thr = 0.9 * vgsr
  let tclose = 1
  let topen = 1
  meas tran tclose when vgs=$&thr rise=1 td=160.8n
  meas tran topen when vgs=0.5 fall=1 td=185n
  let close_ps = (tclose - 160.85n) * 1e12
  let open_ps = (topen - 185.25n) * 1e12
  echo "channel $&gch V: closed after $&close_ps ps, open after $&open_ps ps"
  if close_ps > closemax
    let closemax = close_ps
  end
  if open_ps > openmax
    let openmax = open_ps
  end

  * charge drawn from the sense side while the probe-free twin closes
  let isense = (src - twin) / 100
  let qon = 1
  meas tran qon integ isense from=160.7n to=163.7n
  let qon_fc = qon * 1e15
  echo "channel $&gch V: charge drawn from the sense side at turn-on $&qon_fc fC"
  if qon_fc > qmax
    let qmax = qon_fc
  end

  * gate, drain and source pairs of every device of the switch and its drive, and the wells on the top plate
  let pair1 = abs(top - g)
  let pair2 = abs(top - v(vdd))
  let pair3 = abs(g - v(vdd))
  let pair4 = abs(top - bot)
  let pair5 = abs(bot - v(clear))
  let pair6 = abs(bot)
  let pair7 = abs(bot - g)
  let pair8 = abs(bot - sense)
  let pair9 = abs(top - ctrl)
  let pair10 = abs(g - ctrl)
  let pair11 = abs(ctrl - bot)
  let pair12 = abs(g - sense)
  let pair13 = abs(g - aa)
  let pair14 = abs(aa - sense)
  let pair15 = abs(g - stack)
  let pair16 = abs(top - stack)
  let pair17 = abs(stack - v(vdd))
  let pair18 = abs(stack - drive)
  let pair19 = abs(drive - v(vdd))
  let pair20 = abs(drive)
  let pair21 = abs(drive - onb)
  let pair22 = abs(onb)
  let pair23 = abs(onb - v(vdd))
  let pair24 = abs(onb - v(ctl))
  let pair25 = abs(up - v(vdd))
  let pair26 = abs(up - v(clear))
  let pair27 = abs(up - drive)
  let pair28 = abs(up - onb)

  * keep the device and terminal pair of the peak for the report
  let i = 1
  repeat 28
    let pp = vecmax(pair$&i * settled)
    if pp > vmax
      let vmax = pp
      let peakswitch = k
      let peakindex = i
    end
    let i = i + 1
  end

  let gb = vecmax(g)
  if gb > vgbmax
    let vgbmax = gb
  end
  let k = k + 1
end

let vgs_boost_min_mv = vgsmin * 1000
let vmax_terminal_mv = vmax * 1000
let ron_ohm = ronmax
let vgate_bulk_mv = vgbmax * 1000
let q_turnon_fc = qmax
let close_ps = closemax
let open_ps = openmax
echo "vgs_boost_min_mv = $&vgs_boost_min_mv"
echo "vmax_terminal_mv = $&vmax_terminal_mv"
* device and terminal pair of each pair vector above, in order
set pairnames = ( xm8:top-gate xm1:top-vdd xm1:gate-vdd xcb:top-bottom xm3:bottom-clear xm3:bottom-vss xm4:bottom-gate xm4:bottom-sense xm5:top-ctrl xm8:gate-ctrl xm9:ctrl-bottom xs:gate-sense xs:gate-a xs:a-sense xm6:gate-stack xm6:top-stack xm7:stack-vdd xm7:stack-drive xm7:drive-vdd xm10:drive-vss xm10:drive-onb xin:onb-vss xip:onb-vdd xip:onb-on xpo:up-vdd xpc:up-clear xpc:up-drive xpo:up-onb )
echo "largest terminal voltage: $pairnames[$&peakindex] of switch $&peakswitch"
echo "ron_ohm = $&ron_ohm"
echo "vgate_bulk_mv = $&vgate_bulk_mv"
echo "q_turnon_fc = $&q_turnon_fc"
echo "close_ps = $&close_ps"
echo "open_ps = $&open_ps"
.endc
.end
