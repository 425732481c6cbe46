DAC select driver break-before-make and hold

.param tr = 100p

vdd vdd 0 {vdd}

* S phases of the three paths, 0.8 ns after each 25 ns sample starts to 0.5 ns after the next
* one starts, each through a 1 kohm cell output
vs0 s0_source 0 pwl(0 0 0.8n 0 {0.8n+tr} {vdd} 25.5n {vdd} {25.5n+tr} 0
+ 75.8n 0 {75.8n+tr} {vdd} 100.5n {vdd} {100.5n+tr} 0)
vs1 s1_source 0 pwl(0 0 25.8n 0 {25.8n+tr} {vdd} 50.5n {vdd} {50.5n+tr} 0
+ 100.8n 0 {100.8n+tr} {vdd} 125.5n {vdd} {125.5n+tr} 0)
vs2 s2_source 0 pwl(0 0 50.8n 0 {50.8n+tr} {vdd} 75.5n {vdd} {75.5n+tr} 0
+ 125.8n 0 {125.8n+tr} {vdd} 150.5n {vdd} {150.5n+tr} 0)
rs0 s0_source s0 1k
rs1 s1_source s1 1k
rs2 s2_source s2 1k

* decisions 1 0 0 1 1 0 in samples 0 to 5, held between decisions as the SR latch does
* Valid rises 0.3 ns after q and falls 0.3 ns into the next sample, ahead of S,
* so the select latch must hold the decision on its own until S falls.
vq q_source 0 pwl(0 0 12n 0 {12n+tr} {vdd} 37n {vdd} {37n+tr} 0 87n 0 {87n+tr} {vdd}
+ 137n {vdd} {137n+tr} 0)
vqb qb_source 0 pwl(0 {vdd} 12n {vdd} {12n+tr} 0 37n 0 {37n+tr} {vdd} 87n {vdd} {87n+tr} 0
+ 137n 0 {137n+tr} {vdd})
vvalid valid_source 0 pulse(0 {vdd} 12.3n {tr} {tr} {13n-tr} 25n)
rq q_source q 1k
rqb qb_source qb 1k
rvalid valid_source valid 1k

* driver under test
xdut q qb valid s0 dp0 dp0b dn0 dn0b z0 z0b s1 dp1 dp1b dn1 dn1b z1 z1b
+ s2 dp2 dp2b dn2 dn2b z2 z2b vdd 0 dac_driver

* load of every select line: two transmission gates of the resonator and 10 fF of wiring
.subckt select_load on onb vdd wn=7u wp=7u
* the resonator's transmission gate, channel lengths as there
xgate_pn bd_p on ref 0 sg13_lv_nmos w={wn} l=0.5u
xgate_pp bd_p onb ref vdd sg13_lv_pmos w={wp} l=0.2u
xgate_nn bd_n on ref 0 sg13_lv_nmos w={wn} l=0.5u
xgate_np bd_n onb ref vdd sg13_lv_pmos w={wp} l=0.2u
vref ref 0 {vdd/2}
vbd_p bd_p 0 {vdd/2}
vbd_n bd_n 0 {vdd/2}
con on 0 10f
conb onb 0 10f
.ends select_load
xlp0 dp0 dp0b vdd select_load
xln0 dn0 dn0b vdd select_load
xlz0 z0 z0b vdd select_load
xlp1 dp1 dp1b vdd select_load
xln1 dn1 dn1b vdd select_load
xlz1 z1 z1b vdd select_load
xlp2 dp2 dp2b vdd select_load
xln2 dn2 dn2b vdd select_load
xlz2 z2 z2b vdd select_load

.option method=gear reltol=1e-4
.save v(vdd) v(s0) v(s1) v(s2) v(q) v(valid) v(dp0) v(dn0) v(z0) v(dp1) v(dn1) v(z1) v(dp2) v(dn2) v(z2) v(dp0b) v(dn0b) v(z0b) i(vdd)

.control
set num_threads=1
tran 20p 155n
let vh = v(vdd)[0] / 2
let failures = 0
let bbm_worst = 1
let wrong_worst = 0
let held_worst = 10
let decide_worst = 0

* Expect dp (1) or dn (0) in each sample. Break-before-make is read from z at
* mid-rail to the selected line at 0.1 V, where neither gate conducts yet.
let expect = vector(6)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let expect[4] = 1
let expect[5] = 0
let k = 0
while k < 6
  let path = k - 3 * floor(k / 3)
  let t0 = k * 25n
  let ts = t0 + 5n
  let te = t0 + 25.3n
  let te2 = t0 + 25.5n
  let tz = -1
  let tup = -1
  let zlate = -1
  let wrong = -1
  if path = 0
    meas tran tz when v(z0)=$&vh fall=1 from=$&ts
    if expect[k] = 1
      meas tran tup when v(dp0)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dn0) from=$&ts to=$&te
      meas tran zlate min v(dp0) from=$&te to=$&te2
    else
      meas tran tup when v(dn0)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dp0) from=$&ts to=$&te
      meas tran zlate min v(dn0) from=$&te to=$&te2
    end
  end
  if path = 1
    meas tran tz when v(z1)=$&vh fall=1 from=$&ts
    if expect[k] = 1
      meas tran tup when v(dp1)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dn1) from=$&ts to=$&te
      meas tran zlate min v(dp1) from=$&te to=$&te2
    else
      meas tran tup when v(dn1)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dp1) from=$&ts to=$&te
      meas tran zlate min v(dn1) from=$&te to=$&te2
    end
  end
  if path = 2
    meas tran tz when v(z2)=$&vh fall=1 from=$&ts
    if expect[k] = 1
      meas tran tup when v(dp2)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dn2) from=$&ts to=$&te
      meas tran zlate min v(dp2) from=$&te to=$&te2
    else
      meas tran tup when v(dn2)=0.1 rise=1 from=$&ts
      meas tran wrong max v(dp2) from=$&ts to=$&te
      meas tran zlate min v(dn2) from=$&te to=$&te2
    end
  end
  if tz < 0 | tup < 0 | wrong < 0 | zlate < 0
    echo "measure failed: sample $&k"
    let failures = failures + 1
  else
    echo "sample $&k path $&path: z falls at $&tz, select rises at $&tup"
    let bbm_worst = min(bbm_worst, tup - tz)
    let wrong_worst = max(wrong_worst, wrong)
    let held_worst = min(held_worst, zlate)
    let decide_worst = max(decide_worst, tup - (t0 + 12.3n))
  end
  let k = k + 1
end

* supply current with every phase low, as in power-down
let idle = -1
meas tran idle avg i(vdd) from=0.1n to=0.7n
let idle_na = abs(idle) * 1e9
echo "idle_idd_na = $&idle_na"

* z must stay high while S is high and undecided
let zmin = -1
meas tran zmin min v(z1) from=28n to=37n
if zmin < 0
  echo "measure failed: z before the decision"
  let failures = failures + 1
end

if failures > 0
  echo "$&failures measures failed, figures withheld"
else
  let bbm_ps = bbm_worst * 1e12
  let wrong_mv = wrong_worst * 1e3
  let held_v = held_worst
  let decide_ns = decide_worst * 1e9
  echo "break_before_make_ps = $&bbm_ps"
  echo "wrong_line_max_mv = $&wrong_mv"
  echo "select_held_after_valid_v = $&held_v"
  echo "select_after_valid_ns = $&decide_ns"
  echo "z_undecided_min_v = $&zmin"
end
.endc

.end
