bootstrapped node-A switch
.include ../circuits/resonator.sp
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phase: closed one sample in three, 100 ps edges through 100 ohm
vph ph 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 85n 0 85.1n {vdd} 110n {vdd} 110.1n 0
+ 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0 200n 0)
rph ph ctl 100
* estimate: the other switch on the same phase line and wiring
cctl ctl 0 12f

* B-side phase complement: falls with the phase, rises 0.2 ns after it
vclr clr 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 35.2n 0 35.3n {vdd} 85n {vdd} 85.1n 0 110.2n 0 110.3n {vdd}
+ 160n {vdd} 160.1n 0 185.2n 0 185.3n {vdd} 200n {vdd})
rclr clr clear 100
* estimate: six transmission gates and wiring
cclear clear 0 40f

* switches at channel voltages 0.3, 0.6 and 0.9 V
vs1 s1 0 0.3
vs2 s2 0 0.6
vs3 s3 0 0.9
rs1 s1 sense1 100
rs2 s2 sense2 100
rs3 s3 sense3 100
x1 a1 sense1 ctl clear vdd vss resonator_switch
x2 a2 sense2 ctl clear vdd vss resonator_switch
x3 a3 sense3 ctl clear vdd vss resonator_switch

* load: node A of one path, 1 pF of MIM to a driven plate
vb b 0 0.6
xl1 a1 b cap_cmim w=25.8u l=25.8u
xl2 a2 b cap_cmim w=25.8u l=25.8u
xl3 a3 b cap_cmim w=25.8u l=25.8u
* on-resistance probe: 2 kohm from 50 mV above the channel
vt1 t1 s1 0.05
vt2 t2 s2 0.05
vt3 t3 s3 0.05
rt1 t1 a1 2k
rt2 t2 a2 2k
rt3 t3 a3 2k

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd ctl clear sense1 sense2 sense3 a1 a2 a3 t1 t2 t3
+ x1.gate x1.top x1.bottom x1.ctrl x2.gate x2.top x2.bottom x2.ctrl
+ x3.gate x3.top x3.bottom x3.ctrl
tran 10p 200n

* read the boost and the resistance at the end of the third closed phase
let vgsmin = 10
let ronmax = 0
let vmax = 0
let vgbmax = 0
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
  end
  if k = 2
    let sense = v(sense2)
    let aa = v(a2)
    let tt = v(t2)
    let g = v(x2.gate)
    let top = v(x2.top)
    let bot = v(x2.bottom)
    let ctrl = v(x2.ctrl)
  end
  if k = 3
    let sense = v(sense3)
    let aa = v(a3)
    let tt = v(t3)
    let g = v(x3.gate)
    let top = v(x3.top)
    let bot = v(x3.bottom)
    let ctrl = v(x3.ctrl)
  end

  * boost and on-resistance
  let vgs = g - sense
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

  * gate, drain and source pairs of every device, and the wells on the top plate
  let pairs = abs(top - g)
  let pairs = 0.5 * (pairs + abs(top - v(vdd)) + abs(pairs - abs(top - v(vdd))))
  let pairs = 0.5 * (pairs + abs(g - v(vdd)) + abs(pairs - abs(g - v(vdd))))
  let pairs = 0.5 * (pairs + abs(top - bot) + abs(pairs - abs(top - bot)))
  let pairs = 0.5 * (pairs + abs(bot - v(clear)) + abs(pairs - abs(bot - v(clear))))
  let pairs = 0.5 * (pairs + abs(bot) + abs(pairs - abs(bot)))
  let pairs = 0.5 * (pairs + abs(bot - g) + abs(pairs - abs(bot - g)))
  let pairs = 0.5 * (pairs + abs(bot - sense) + abs(pairs - abs(bot - sense)))
  let pairs = 0.5 * (pairs + abs(top - ctrl) + abs(pairs - abs(top - ctrl)))
  let pairs = 0.5 * (pairs + abs(g - ctrl) + abs(pairs - abs(g - ctrl)))
  let pairs = 0.5 * (pairs + abs(ctrl - v(ctl)) + abs(pairs - abs(ctrl - v(ctl))))
  let pairs = 0.5 * (pairs + abs(ctrl - bot) + abs(pairs - abs(ctrl - bot)))
  let pairs = 0.5 * (pairs + abs(bot - v(ctl)) + abs(pairs - abs(bot - v(ctl))))
  let pairs = 0.5 * (pairs + abs(g - v(ctl)) + abs(pairs - abs(g - v(ctl))))
  let pairs = 0.5 * (pairs + abs(g - sense) + abs(pairs - abs(g - sense)))
  let pairs = 0.5 * (pairs + abs(g - aa) + abs(pairs - abs(g - aa)))
  let pairs = 0.5 * (pairs + abs(aa - sense) + abs(pairs - abs(aa - sense)))
  let pm = vecmax(pairs)
  if pm > vmax
    let vmax = pm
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
echo "vgs_boost_min_mv = $&vgs_boost_min_mv"
echo "vmax_terminal_mv = $&vmax_terminal_mv"
echo "ron_ohm = $&ron_ohm"
echo "vgate_bulk_mv = $&vgate_bulk_mv"
.endc
.end
