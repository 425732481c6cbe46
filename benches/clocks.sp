Clock generator edge order, strobe delay and start-up order

.include ../circuits/resonator.sp

* supplies; the comparator and the switch copies have their own, so that the clock generator power is seen alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}

* 20 MHz clock with exactly 50 % duty at mid-rail
vck ckin 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rck ckin clk 50

* pd released inside a high half, raised, then released inside a low half; rst held after each release
vpd pdin 0 pwl(0 {vdd} 117n {vdd} 117.1n 0 400n 0 400.1n {vdd} 497n {vdd} 497.1n 0)
rpd pdin pd 500
vrst rstin 0 pwl(0 {vdd} 160n {vdd} 160.1n 0 400n 0 400.1n {vdd} 530n {vdd} 530.1n 0)
rrst rstin rst 500

* idelay reference from a bench current
vddr vddr 0 {vdd}
iref vddr idelay 5u
xref idelay idelay 0 0 sg13_lv_nmos w=1u l=1u

xdut clk pd rst idelay f0 f0b s0 s0b a00 a01 f1 f1b s1 s1b a10 a11 f2 f2b s2 s2b a20 a21
+ strobe c1 c1b c2 c2b vdd 0 clockgen

* B-side switch controls with wiring: fk, fkb 200 fF, sk, skb 100 fF
cf0 f0 0 200f
cf0b f0b 0 200f
cs0 s0 0 100f
cs0b s0b 0 100f
cf1 f1 0 200f
cf1b f1b 0 200f
cs1 s1 0 100f
cs1b s1b 0 100f
cf2 f2 0 200f
cf2b f2b 0 200f
cs2 s2 0 100f
cs2b s2b 0 100f

* ak lines: 100 fF of wiring plus the drive of the two bootstrapped switches each one serves
vsense sense0 0 0.6
rsense sense0 sense 50
ca00 a00 0 100f
ca01 a01 0 100f
ca10 a10 0 100f
ca11 a11 0 100f
ca20 a20 0 100f
ca21 a21 0 100f
xd00 a00 s0b drive00 vdds 0 resonator_drive
xw00p n00p sense drive00 s0b vdds 0 resonator_switch
xw00n n00n sense drive00 s0b vdds 0 resonator_switch
xd01 a01 f0b drive01 vdds 0 resonator_drive
xw01p n01p sense drive01 f0b vdds 0 resonator_switch
xw01n n01n sense drive01 f0b vdds 0 resonator_switch
xd10 a10 s1b drive10 vdds 0 resonator_drive
xw10p n10p sense drive10 s1b vdds 0 resonator_switch
xw10n n10n sense drive10 s1b vdds 0 resonator_switch
xd11 a11 f1b drive11 vdds 0 resonator_drive
xw11p n11p sense drive11 f1b vdds 0 resonator_switch
xw11n n11n sense drive11 f1b vdds 0 resonator_switch
xd20 a20 s2b drive20 vdds 0 resonator_drive
xw20p n20p sense drive20 s2b vdds 0 resonator_switch
xw20n n20n sense drive20 s2b vdds 0 resonator_switch
xd21 a21 f2b drive21 vdds 0 resonator_drive
xw21p n21p sense drive21 f2b vdds 0 resonator_switch
xw21n n21n sense drive21 f2b vdds 0 resonator_switch
* node A of each switch, about 1 pF
cn00p n00p 0 1p
cn00n n00n 0 1p
cn01p n01p 0 1p
cn01n n01n 0 1p
cn10p n10p 0 1p
cn10n n10n 0 1p
cn11p n11p 0 1p
cn11n n11n 0 1p
cn20p n20p 0 1p
cn20n n20n 0 1p
cn21p n21p 0 1p
cn21n n21n 0 1p

* CMFB switches and the comparator clock
cc1 c1 0 10f
cc1b c1b 0 10f
cc2 c2 0 10f
cc2b c2b 0 10f
vcmp cmpp 0 0.6
vcmn cmpn 0 0.59
xcmp cmpp cmpn strobe 0 q qb valid vddc 0 comparator
cq q 0 10f
cqb qb 0 10f
cvalid valid 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(vdd) i(vdd) v(strobe) v(c1) v(c2) v(c1b) v(c2b)
+ v(f0) v(f1) v(f2) v(s0) v(s1) v(s2) v(f0b) v(f1b) v(f2b) v(s0b) v(s1b) v(s2b)
+ v(a00) v(a01) v(a10) v(a11) v(a20) v(a21)

.control
set num_threads=1
tran 20p 765n uic
let vh = v(vdd)[0] / 2
let failures = 0
let big = 1
let a0sum = v(a00) + v(a10) + v(a20)
let a1sum = v(a01) + v(a11) + v(a21)
let fsum = v(f0) + v(f1) + v(f2)
let ssum = v(s0) + v(s1) + v(s2)
let csum = v(c1) + v(c2)

* CLK edges at 10.05 ns + j 25 ns, even j rising; first active edges 6 and 20
let sep_a0_a1 = big
let sep_a1_b = big
let gap = big
let sep_a1_f = big
let sep_b_strobe = big
let sep_strobe_new = big
let sep_b_c = big
let sep_c_new = big
let c_nonoverlap = big
let strobe_low = big
let strobe_max = 0
let strobe_min = big
let skew_sum = vector(2) * 0
let skew_count = vector(2) * 0
let t_prev = 0
let j = 7
while j < 30
  if j = 16
    let j = 21
  end
  let te = 10.05n + j * 25n
  let ta = te + 5n
  let tz = te + 24n
  let t_a0f = -1
  let t_a1f = -1
  let t_ff = -1
  let t_sf = -1
  let t_a0r = -1
  let t_a1r = -1
  let t_fr = -1
  let t_sr = -1
  let t_stf = -1
  let t_cf = -1
  let t_cr = -1
  meas tran t_a0f when a0sum=$&vh fall=1 from=$&te to=$&ta
  meas tran t_a1f when a1sum=$&vh fall=1 from=$&te to=$&ta
  meas tran t_ff when fsum=$&vh fall=1 from=$&te to=$&ta
  meas tran t_sf when ssum=$&vh fall=1 from=$&te to=$&ta
  meas tran t_a0r when a0sum=$&vh rise=1 from=$&te to=$&ta
  meas tran t_a1r when a1sum=$&vh rise=1 from=$&te to=$&ta
  meas tran t_fr when fsum=$&vh rise=1 from=$&te to=$&ta
  meas tran t_sr when ssum=$&vh rise=1 from=$&te to=$&ta
  meas tran t_cf when csum=$&vh fall=1 from=$&te to=$&ta
  meas tran t_cr when csum=$&vh rise=1 from=$&te to=$&ta
  if t_a0f lt 0 | t_a1f lt 0 | t_ff lt 0 | t_sf lt 0 | t_a0r lt 0 | t_a1r lt 0 | t_fr lt 0 | t_sr lt 0 | t_cf lt 0 | t_cr lt 0
    echo "measure failed: phase edges after CLK edge $&j"
    let failures = failures + 1
  else
    let last_old = max(max(t_a0f, t_a1f), max(t_ff, t_sf))
    let first_new = min(min(t_a0r, t_a1r), min(t_fr, t_sr))
    let sep_a0_a1 = min(sep_a0_a1, t_a1f - t_a0f)
    let sep_a1_b = min(sep_a1_b, min(t_ff, t_sf) - t_a1f)
    let gap = min(gap, first_new - last_old)
    let sep_a1_f = min(sep_a1_f, t_fr - t_a1r)
    let sep_b_c = min(sep_b_c, t_cf - last_old)
    let sep_c_new = min(sep_c_new, first_new - t_cr)
    let c_nonoverlap = min(c_nonoverlap, t_cr - t_cf)

    * sampling instants for the half-period skew, one run of consecutive edges per release
    if j gt 21 | (j gt 7 & j lt 16)
      let parity = j % 2
      let skew_sum[$&parity] = skew_sum[$&parity] + t_a0f - t_prev
      let skew_count[$&parity] = skew_count[$&parity] + 1
    end
    let t_prev = t_a0f

    * strobe falls in the gap and rises after the delay line, outside rst
    if (j gt 7 & j lt 16) | j gt 21
      let t_str = -1
      meas tran t_stf when v(strobe)=$&vh fall=1 from=$&te to=$&ta
      meas tran t_str when v(strobe)=$&vh rise=1 from=$&ta to=$&tz
      if t_stf lt 0 | t_str lt 0
        echo "measure failed: strobe after CLK edge $&j"
        let failures = failures + 1
      else
        let sep_b_strobe = min(sep_b_strobe, t_stf - last_old)
        let sep_strobe_new = min(sep_strobe_new, first_new - t_stf)
        let strobe_low = min(strobe_low, t_str - t_stf)
        let strobe_max = max(strobe_max, t_str - te)
        let strobe_min = min(strobe_min, t_str - te)
      end
    end
  end
  let j = j + 1
end

* strobe stays low while rst is high
let rst_strobe = -1
let rst_strobe2 = -1
meas tran rst_strobe max v(strobe) from=117n to=158n
meas tran rst_strobe2 max v(strobe) from=497n to=528n
if rst_strobe lt 0 | rst_strobe2 lt 0
  let failures = failures + 1
end
let rst_strobe = max(rst_strobe, rst_strobe2)
let strobe_in_rst = 0
if rst_strobe gt vh
  let strobe_in_rst = 1
end

* roles read early and late in every sample after each release
let order_errors = vector(2) * 0
let segment = 0
while segment < 2
  let j = 4
  let j_end = 16
  if segment = 1
    let j = 16
    let j_end = 30
  end
  let started = 0
  let first_f = -1
  let n = 0
  while j < j_end
    let k = 0
    let bad = 0
    let f_path = -1
    let s_path = -1
    while k < 3
      let at_time = 0
      while at_time < 2
        let ts = 10.05n + j * 25n + 6n + at_time * 18.5n
        let vf = -1
        let vs = -1
        let va0 = -1
        let va1 = -1
        if k = 0
          meas tran vf find v(f0) at=$&ts
          meas tran vs find v(s0) at=$&ts
          meas tran va0 find v(a00) at=$&ts
          meas tran va1 find v(a01) at=$&ts
        end
        if k = 1
          meas tran vf find v(f1) at=$&ts
          meas tran vs find v(s1) at=$&ts
          meas tran va0 find v(a10) at=$&ts
          meas tran va1 find v(a11) at=$&ts
        end
        if k = 2
          meas tran vf find v(f2) at=$&ts
          meas tran vs find v(s2) at=$&ts
          meas tran va0 find v(a20) at=$&ts
          meas tran va1 find v(a21) at=$&ts
        end
        if vf lt -0.5 | vs lt -0.5 | va0 lt -0.5 | va1 lt -0.5
          let failures = failures + 1
        end
        let is_f = (vf gt vh) & (va1 gt vh) & (vs lt vh) & (va0 lt vh)
        let is_s = (vs gt vh) & (va0 gt vh) & (vf lt vh) & (va1 lt vh)
        let is_h = (vf lt vh) & (vs lt vh) & (va0 lt vh) & (va1 lt vh)
        if is_f
          if f_path gt -1 & f_path  ne  k
            let bad = 1
          end
          let f_path = k
        end
        if is_s
          if s_path gt -1 & s_path  ne  k
            let bad = 1
          end
          let s_path = k
        end
        if (is_f + is_s + is_h)  ne  1
          let bad = 1
        end
        let at_time = at_time + 1
      end
      let k = k + 1
    end
    if started = 0 & (f_path gt -1 | s_path gt -1)
      let started = 1
      let first_f = f_path
      let n = 0
      if j % 2 = 1 | f_path lt 0
        let bad = 1
      end
    end
    if started = 1
      let expect_f = (first_f - n + 30) % 3
      let expect_s = (expect_f + 1) % 3
      if f_path  ne  expect_f | s_path  ne  expect_s
        let bad = 1
      end
      let n = n + 1
    end
    let order_errors[$&segment] = order_errors[$&segment] + bad
    let j = j + 1
  end
  if started = 0
    let order_errors[$&segment] = order_errors[$&segment] + 100
  end
  let segment = segment + 1
end

* 10 to 90 % edges of every output, first rise and fall after rst is released
let edge_worst = 0
let v10 = 0.2 * vh
let v90 = 1.8 * vh
foreach line f0 f0b s0 s0b a00 a01 f1 f1b s1 s1b a10 a11 f2 f2b s2 s2b a20 a21 strobe c1 c1b c2 c2b
  let tr = -1
  let tf = -1
  let t10 = -1
  let t90 = -1
  meas tran t10 when v($line)=$&v10 rise=1 td=170n
  meas tran t90 when v($line)=$&v90 rise=1 td=170n
  let tr = t90 - t10
  meas tran t90 when v($line)=$&v90 fall=1 td=170n
  meas tran t10 when v($line)=$&v10 fall=1 td=$&t90
  let tf = t10 - t90
  if t10 lt 0 | t90 lt 0 | tr lt 0 | tf lt 0
    echo "measure failed: edge of $line"
    let failures = failures + 1
  else
    if max(tr, tf) gt edge_worst
      set edge_line = $line
    end
    let edge_worst = max(edge_worst, max(tr, tf))
  end
end
echo "slowest edge on $edge_line"

* clear (skb, fkb) rises after its ak line has fallen, three times a path after each release
let sep_clear = big
let k = 0
while k < 6
  if k = 0
    set ak = a00
    set clear = s0b
  end
  if k = 1
    set ak = a01
    set clear = f0b
  end
  if k = 2
    set ak = a10
    set clear = s1b
  end
  if k = 3
    set ak = a11
    set clear = f1b
  end
  if k = 4
    set ak = a20
    set clear = s2b
  end
  if k = 5
    set ak = a21
    set clear = f2b
  end
  let n = 0
  while n < 6
    let t0 = 170n
    let nf = n + 1
    if n gt 2
      let t0 = 530n
      let nf = n - 2
    end
    let t_af = -1
    let t_cr = -1
    meas tran t_af when v($ak)=$&vh fall=$&nf td=$&t0
    if t_af gt 0
      meas tran t_cr when v($clear)=$&vh rise=1 from=$&t_af
    end
    if t_af lt 0 | t_cr lt 0
      echo "measure failed: clear after $ak"
      let failures = failures + 1
    else
      let sep_clear = min(sep_clear, t_cr - t_af)
    end
    let n = n + 1
  end
  let k = k + 1
end

* supply power while running and current in power-down
let p_run = -1
let i_pd = -1
meas tran p_run avg i(vdd) from=185.05n to=385.05n
meas tran i_pd avg i(vdd) from=405.05n to=455.05n
if p_run = -1 | i_pd = -1
  let failures = failures + 1
end

if failures gt 0
  echo "$&failures measures failed, figures withheld"
else
  let sep_a0_a1_ps = sep_a0_a1 * 1e12
  let sep_a1_b_ps = sep_a1_b * 1e12
  let gap_ps = gap * 1e12
  let sep_a1_f_ps = sep_a1_f * 1e12
  let sep_ak_clear_ps = sep_clear * 1e12
  let sep_b_strobe_ps = sep_b_strobe * 1e12
  let sep_strobe_new_ps = sep_strobe_new * 1e12
  let sep_b_c_ps = sep_b_c * 1e12
  let sep_c_new_ps = sep_c_new * 1e12
  let c_nonoverlap_ps = c_nonoverlap * 1e12
  let strobe_delay_ns = strobe_max * 1e9
  let strobe_delay_min_ns = strobe_min * 1e9
  let strobe_low_ns = strobe_low * 1e9
  let order_errors_high = order_errors[0]
  let order_errors_low = order_errors[1]
  let half_skew_ps = abs(skew_sum[1] / skew_count[1] - skew_sum[0] / skew_count[0]) / 2 * 1e12
  let power_uw = -p_run * 2 * vh * 1e6
  let pd_current_na = abs(i_pd) * 1e9
  let edge_ps = edge_worst * 1e12
  echo "sep_a0_a1_ps = $&sep_a0_a1_ps"
  echo "sep_a1_b_ps = $&sep_a1_b_ps"
  echo "gap_ps = $&gap_ps"
  echo "sep_a1_f_ps = $&sep_a1_f_ps"
  echo "sep_ak_clear_ps = $&sep_ak_clear_ps"
  echo "sep_b_strobe_ps = $&sep_b_strobe_ps"
  echo "sep_strobe_new_ps = $&sep_strobe_new_ps"
  echo "sep_b_c_ps = $&sep_b_c_ps"
  echo "sep_c_new_ps = $&sep_c_new_ps"
  echo "c_nonoverlap_ps = $&c_nonoverlap_ps"
  echo "strobe_delay_ns = $&strobe_delay_ns"
  echo "strobe_delay_min_ns = $&strobe_delay_min_ns"
  echo "strobe_low_ns = $&strobe_low_ns"
  echo "strobe_in_rst = $&strobe_in_rst"
  echo "order_errors_high = $&order_errors_high"
  echo "order_errors_low = $&order_errors_low"
  echo "half_skew_ps = $&half_skew_ps"
  echo "edge_ps = $&edge_ps"
  echo "power_uw = $&power_uw"
  echo "pd_current_na = $&pd_current_na"
end
.endc

.end
