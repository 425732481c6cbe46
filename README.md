# benpnp

benpnp is a second-order bandpass delta-sigma modulator, delivered as a hard macro for IHP SG13G2. It digitises a 200 kHz channel at a 10 MHz IF with a one-bit quantiser. A 20 MHz clock is used on both edges, so the macro samples at 40 MS/s and the notch sits at fs/4 = 10 MHz. The loop filter is a three-path direct-charge-transfer pseudo-N-path resonator after Keskin, Moon and Temes ("Direct-Charge-Transfer Pseudo-N-Path SC Circuit Insensitive to the Element Mismatch and Opamp Nonidealities", section 3). Its opamp only buffers the stored charge, so the notch stays at fs/4 whatever the capacitor ratios or the opamp bandwidth.

```
 INP/INN ──► resonator: 3 paths × 2 sides of Cs, Cd, Cl (cap_cmim) ◄──► ota ◄── cmfb
             bootstrapped node-A switches, TG bottom-plate switches       │ OUTP/OUTN (y)
 REFP/REFN/VCM ──► Bd switches ◄── dac_driver ◄── Q, VALID ◄── comparator ◄┘
 CLK ──► clockgen ──► path phases, node-A phases, strobe, CMFB phases
 IBIAS, PD ──► bias ──► OTA and CMFB biases, VOCM, idelay (strobe delay)
```

Every block is a hand-written SPICE subcircuit in `circuits/`, simulated at transistor level in ngspice on the kit's sg13_lv devices and cap_cmim capacitors, with estimated wire loads and plate parasitics. `circuits/benpnp.sp` connects them. The wake-up sequencer, the real-number model and the layout are not built yet (see [Open items](#open-items)).

## Results

All figures below come from the schematic (transistor level with estimated wire loads), from `signoff sim signoff/benpnp.toml BENCH --corner CORNER --samples 0` unless the run column says otherwise. The whole-macro rows come from `signoff sim benches/long.toml BENCH --corner CORNER --samples 0`, which CI does not run yet. The block figures are those of the last CI run, with the 1 fF wiring estimate on every internal node. Corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C), fast (ff, 1.32 V, 85 C). Nothing is extracted yet.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| differential phase margin | >= 60 deg | 78.2 | 77.8 | 78.0 | `stability` |
| common-mode phase margin | >= 45 deg | 98.2 | 93.2 | 99.9 | `stability` |
| resonator loss d | 0 to 0.01 | 0.0059 | 0.0067 | 0.0067 | `ringdown` of `benches/long.toml` (Cl = 8 fF); fast from the run before the decks started from zero |
| resonance | 9.95 to 10.05 MHz | 9.995 | 9.993 | 9.996 | same `ringdown` runs |
| bitstream gain, -6 dBFS at 10.078 MHz | within 1 dB | -0.05 dB | not run | -0.08 dB | `modulator` of `benches/long.toml`, started from the operating point before the decks started from zero |
| power while converting | <= 1.2 mW at typical | 0.516 mW | not judged | 0.649 mW (not judged) | same `modulator` runs; 0.502 mW from VDD, 2.3 uW from the references, 12 uW at the bias input |
| supply rejection, SNDR, wake-up | see the specification | not measured | not measured | not measured | whole-macro runs of 10 s CPU a sample (see [Open items](#open-items)) |
| power-down current (stretch) | <= 1 uA at fast | 41.3 uA | operating point failed | 130.7 uA | `powerdown` (the row is judged at fast only) |
| OTA tail Vds at full swing plus kick (project) | >= 100 mV | 249 | 133 | 368 | `ota_headroom` |
| smallest cascode Vds (project) | >= 80 mV | 138 | 108 | 167 | `ota_headroom` |
| bootstrapped Vgs, channel 0.3 to 0.9 V (project) | >= 972 mV | 1146 | 1032 | 1256 | `bootstrap` |
| largest bootstrap terminal voltage (project) | <= 1320 mV | 1366 | 1433 | 1361 | `bootstrap` (not met) |
| F, S, H order errors after PD release, either CLK half (project) | 0 | 0 | 0 | 0 | `clocks` |
| S-path A opens before F-path A (project) | >= 100 ps | 317 | 506 | 223 | `clocks` |
| F-path A opens before the B switches (project) | >= 100 ps | 230 | 332 | 179 | `clocks` |
| all-open gap (project) | >= 100 ps | 1379 | 1412 | 1457 | `clocks` |
| half-period skew of the sampling edge (project) | <= 15 ps | 14.0 | 27.6 | 6.0 | `clocks` (not met at slow) |
| comparator decision, 1 mV input (project) | <= 4 ns | 0.74 | 1.59 | 0.51 | `comparator` |
| valid low after the strobe falls (project) | <= 0.2 ns | 0.130 | 0.193 | 0.096 | `comparator` |

Other figures from the same runs: OTA DC loop gain 53.3 dB (typical), 52.9 dB (slow), 53.4 dB (fast), and 49.6 dB at full swing plus kick at slow, against a design target of 60 dB (`stability`, `ota_headroom`). Differential unity-gain frequency 129, 141 and 117 MHz. Comparator kick-back 13.3 mV common mode and 2.0 mV differential at typical. Clock generator power 85 uW at typical (`clocks`, with its real loads).

## Loss capacitor

The resonator's loss is d = 1/Adc + (Cl - Cpa)/C, with C = Cs + Cd + Cl on node A (about 1.01 pF) and Cpa the parasitic on node A that follows the output. The first `ringdown` runs with Cl = 10.2 fF gave d = 0.0080 at typical (0.0080 at the small impulse) and 0.0088 at fast, with the resonance at 9.995 and 9.996 MHz. With the buffer's DC gain of 53.3 dB (1/Adc = 0.0022) this puts Cpa at 4.3 fF at typical, 0.42 % of C. Cl was then cut to 8.0 fF (2.26 um square) to bring d near the middle of its window. With it the `ringdown` bench gives d = 0.0059 at typical (0.0059 at the small impulse), 0.0067 at slow (0.0067) and 0.0067 at fast (0.0066), and the resonance at 9.995, 9.993 and 9.996 MHz. The change of d with Cl, 0.0021 for 2.1 fF, agrees with 1/C and confirms the estimate of Cpa. All of these are schematic runs of the `ringdown` bench in `benches/long.toml`, with its 0.1 ns step limit. The typical and slow runs start from zero (`uic`), as the decks now do. The fast run and the Cl = 10.2 fF runs started from the operating point, before that change.

## Set-up and use

On a fresh machine of this project's kind, two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | installs the Python packages if needed, simulates the modulator at typical (`modulator` bench of `benches/long.toml`, about 1.7 hours), prints its figures and writes the spectrum of its last 512 decisions to `doc/spectrum.png` |
| `make check` | installs the Python packages if needed, runs the measurement tests and then `signoff run signoff/benpnp.toml` |

`make bench BENCH=clocks CORNER=slow` runs one CI bench at one corner while you design, `make long CORNER=typical` runs the whole-macro benches, and `make spectrum` runs the 2048-decision SNDR record (about 6 hours). `make run CORNER=fast` runs the main job at another corner.

The project needs these tools, which it does not install: the sign-off command `signoff`, ngspice 45 with the kit's OSDI models, and the IHP SG13G2 PDK under `$PDK_ROOT`. It needs Python 3 with numpy, matplotlib and pytest (`requirements.txt`), which `make` installs from PyPI.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which `signoff run` prints. `signoff/benpnp.limits.toml` is a copy of the locked specification limits and must not be edited here.

## Pins

| pin | use |
|---|---|
| INP, INN | differential input, common mode VCM, full scale vref differential peak |
| REFP, REFN, VCM | bench reference: VCM = VDD/2, REFP - REFN = vref = 0.5 V |
| CLK | 20 MHz, 50 % duty within 0.04 % (see [Clock duty cycle](#clock-duty-cycle)) |
| IBIAS | 10 uA sunk by the macro |
| PD | power-down, high = off (until the sequencer exists, the benches drive the core's PD and RST as the sequencer will) |
| RST | resonator reset, held 16 CLK periods after PD falls |
| Q | comparator decision; the benches read it 1 ns before each CLK edge |
| VDD, VSS | 1.08 to 1.32 V, -20 to 85 C |

## Clock duty cycle

Samples are taken on both CLK edges. A difference between the two CLK halves alternates the sampling instants by ±δ and puts an image of the input tone at fs/2 - f, inside the channel, at 2π f δ relative to the tone. The budget for the whole alternation is 25 ps, which keeps the image of a 10.078 MHz tone under -56 dBc and costs under 1 dB of SNDR. The clock generator's own skew is held to 15 ps by a project row on the `clocks` bench, so the CLK source may add 10 ps, which is a duty cycle of 50 % within 0.04 %. A source that cannot hold this should be divided down from 40 MHz in front of the macro.

## Benches

Each bench is a plain ngspice deck in `benches/`. The whole-macro benches include `benches/harness.sp`, which drives the supply through 0.5 ohm, the references through 10 ohm, CLK through 50 ohm with 100 ps edges, PD and RST through 1 kohm, and IBIAS from a PMOS mirror on its own bench supply. The figures of the waveform benches come from `measure/` (a post step of signoff), whose tests in `tests/` run on synthetic records in `tests/cases/`.

| bench | circuit | figures | in CI |
|---|---|---|---|
| `stability` | OTA, CMFB and bias in the buffer configuration with switch resistances and the real load, Tian probe | `dm_phase_margin_deg`, `cm_phase_margin_deg` | yes |
| `ota_headroom` | OTA buffer with the outputs at VOCM ± 0.19 V plus a 90 mV kick | `tail_vds_min_mv`, `cascode_vds_min_mv` | yes |
| `clocks` | clock generator alone with its real loads (bootstrapped-switch copies on the A lines), PD released in either CLK half | edge separations, `order_errors_high`, `order_errors_low`, `half_skew_ps`, `strobe_delay_ns` | yes |
| `comparator` | comparator driven through 1 kohm and 1.4 pF at three common modes | `resolve_ns`, `valid_fall_ns`, `offset_mv`, `kickback_mv` | yes |
| `bootstrap` | three bootstrapped switches on their 1 pF load at channel voltages 0.3, 0.6, 0.9 V | `vgs_boost_min_mv`, `vmax_terminal_mv`, `ron_ohm` | yes |
| `powerdown` | whole macro with PD high and CLK running | `idd_ua` | yes (fast) |
| `ringdown` | whole macro with REFP = REFN = VCM, one-sample impulse at 50 % and 10 % of full scale | `d`, `f0_mhz`, `d_small`, `f0_small_mhz` | no |
| `supply` | same, input tone then 20 mVpp VDD tone at 10.078125 MHz, joint tone and ring fit | `rejection_db` | no |
| `modulator` | whole macro, -6 dBFS at 10.078125 MHz, last 512 decisions, Hann, bin 129 | `gain_db`, `power_mw` | no |
| `spectrum` | whole macro, last 2048 decisions | `sndr_db` | no |
| `wakeup` | whole macro from PD release with the CMFB node 0.5 V high, 0.5 V low, and after 10 us of power-down | `bias_error_pct` (supply current over two CLK periods against its settled value), `ocm_error_mv` | no |

The last five are in `benches/long.toml`, which `make long`, `make run` and `make spectrum` use, because at about 10 s of CPU a sample they do not fit in CI yet (see [CPU time](#cpu-time)). Every whole-macro deck limits the time step to 0.1 ns. With a longer limit the transient stops with a NaN in the Newton iteration at a comparator strobe or a clock edge (see the design failures).

## CPU time

CPU times are for one ngspice run on one thread of this machine, from the runs in the results table.

| run | CPU time |
|---|---|
| `stability`, `ota_headroom`, `bootstrap` | under 10 s each |
| `clocks`, `comparator` | about 3 min each |
| whole macro, 635 MOSFETs, 0.1 ns step limit | about 10 s a sample at typical (a 3.2 us `ringdown` run, 128 samples, in about 21 min) |

The 0.1 ns step limit costs about 2.4 times the CPU time of a 0.5 ns limit, under which the runs stop (see the design failures). At 10 s a sample the `modulator` bench (613 samples) needs about 1.7 hours, the `spectrum` bench (2148 samples) about 6 hours and the `ringdown` bench about 45 minutes a corner, so the whole-macro benches with their corners, mismatch samples and fault runs need about 40 CPU hours, far over the CI time on 8 cores. CI as it stands (tests and `signoff run` on the benches marked "yes") took 7 min 38 s of wall time (42 min of CPU) on 8 cores, run as `bash .ci/run` on a clean clone with an empty HOME.

## Open items

Every row that is not met and every part not built yet stands in `signoff/pending` with its reason. In short: the whole-macro benches run, but at about 10 s of CPU a sample they stay outside CI, and the ringdown, supply, modulator and spectrum decks now start from zero because the operating point fails at the slow corner (the wakeup and powerdown decks do not yet; powerdown still fails there, and wakeup has not been run at slow). The ring-down rows are met at all three corners, outside CI. The bitstream gain is met at typical and fast and the power at typical, also outside CI. The SNDR, supply rejection and wake-up rows have no complete run yet. `doc/spectrum.png` shows the spectrum of the 512 decisions of the typical `modulator` run (schematic), which is too short to resolve the 200 kHz band. The bootstrap's gate-discharge device sees up to 1.44 V, and the clock generator's half-period skew is 28 ps at slow. The OTA's DC gain is 53 dB against the 60 dB design target. The real-number model, the wake-up sequencer, the layout and three of the four planted faults are not built yet. The fault that is built (`tests/faults/cl_empty_phase.patch`, the switch that empties Cl driven by the wrong phase) is planted only in `benches/long.toml` and has not been run.

Design failures met so far are in `doc/failures.rst`, and the design review of the plan is in `doc/design_review.rst`.
