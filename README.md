# benpnp

benpnp is a second-order bandpass delta-sigma modulator, delivered as a hard macro for IHP SG13G2. It digitises a 200 kHz channel at a 10 MHz IF with a one-bit quantiser. A 20 MHz clock is used on both edges, so the macro samples at 40 MS/s and the notch sits at fs/4 = 10 MHz. The loop filter is a three-path direct-charge-transfer pseudo-N-path resonator after Keskin, Moon and Temes ("Direct-Charge-Transfer Pseudo-N-Path SC Circuit Insensitive to the Element Mismatch and Opamp Nonidealities", section 3). Its opamp only buffers the stored charge, so the notch stays at fs/4 whatever the capacitor ratios or the opamp bandwidth.

```
 INP/INN ──► resonator: 3 paths × 2 sides of Cs, Cd, Cl (cap_cmim) ◄──► ota ◄── cmfb
             bootstrapped node-A switches, TG bottom-plate switches       │ OUTP/OUTN (y)
 REFP/REFN/VCM ──► Bd switches ◄── dac_driver ◄── Q, VALID ◄── comparator ◄┘
 CLK ──► clockgen ──► path phases, node-A phases, strobe, CMFB phases
 IBIAS, PD ──► bias ──► OTA and CMFB biases, VOCM, idelay (strobe delay)
```

Every block is a hand-written SPICE subcircuit in `circuits/`, simulated at transistor level in ngspice on the kit's sg13_lv devices and cap_cmim capacitors. The resonator, the OTA and the CMFB are drawn by klayout.db scripts in `layout/` (`make layout`, GDS under `build/gds/`, which needs KLayout with the kit's PCell library), pass DRC and LVS, and are simulated from their capacitance-only extraction. The bias, comparator, DAC driver and clock generator are simulated as schematics with estimated wire loads. `circuits/benpnp.sp` connects them, 631 MOSFETs in the schematics (resonator 224, clock generator 233, DAC driver 60, CMFB 39, comparator 34, bias 28, OTA 11). Magic extracts every gate finger as its own device, so the whole macro with the drawn core extracted holds 884 MOSFET instances (resonator 308, OTA 180, CMFB 39). The wake-up sequencer and the real-number model are not built yet (see [Open items](#open-items)).

## Layout

| block | size | area | layout |
|---|---|---|---|
| resonator | 429.6 x 215.5 um | 92,574 um² | ![resonator](doc/resonator_layout.png) |
| OTA | 31.7 x 110.5 um | 3,497 um² | ![OTA](doc/ota_layout.png) |
| CMFB | 36.4 x 43.0 um | 1,563 um² | ![CMFB](doc/cmfb_layout.png) |

The areas are signoff's `area_um2` figures of the last CI run. The resonator holds each branch (path 0 to 2, side p and n) in one cluster of two rows of five 8.1 um MIM units, Cs and Cd alternating in both rows, with its loss capacitor and its two bootstrapped node-A switches directly above it. Node A is strapped on TopMetal1 between neighbouring units only. The six clusters are identical copies in one row, separated by grounded dummy columns, inside one ring of dummy units. Units of different paths are therefore not interleaved, so the paths match by identical surroundings and not by a common centroid. An array that interleaved the paths needed long joins between each branch's halves, which put 66 fF on each node A, half of it coupling between the node-A nets, and the ring-down then grew (see the design failures). Each branch's bottom-plate switches sit under its own cluster, and every analog net in the routing channel and both bands has a grounded line beside it.

Extraction (`signoff extract signoff/resonator.toml resonator`) gives each of the six node-A nets 23.73 fF, of which 12.96 fF is to vss and 8.64 fF to its own bottom plates (about 0.86 fF per unit, from the cap_cmim itself), with no capacitance between node-A nets. The six nets agree within 0.001 fF. The OTA's input pair and each matched pair of current sources are interdigitated in rows with the folding nodes on short tracks. Its top current sources keep 15 um fingers and its tail 4 um fingers, because in the kit's model the current per um of width changes with the finger width, and the bias block's reference devices have those widths. The CMFB's sense and refresh capacitors are placed in mirror image about the block's axis, one set a side.

## Results

The column "netlist" says where each figure comes from. "Extracted core" means the resonator, OTA and CMFB from their extracted layouts and the bias, comparator, DAC driver and clock generator as schematics with estimated wire loads. "Schematic" means every block from its schematic, on the circuits before the core was drawn, where the row says so. The rows marked CI come from the last CI run (`signoff run` on `signoff/benpnp.toml`, `resonator.toml`, `ota.toml` and `cmfb.toml`, see [CPU time](#cpu-time)). In the drawn blocks' own configurations signoff holds every row whose bench contains an undrawn block open (see [Open items](#open-items)) and judges its figures on these netlists. The whole-macro rows that CI does not run come from `signoff sim benches/long.toml BENCH --corner CORNER --samples 0`, with the core extracted where the row says so and otherwise on the schematics before the core was drawn. Corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C), fast (ff, 1.32 V, 85 C).

| row | limit | typical | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| differential phase margin | >= 60 deg | 78.79 | 80.45 | 78.08 | extracted core | `stability` (CI) |
| differential phase margin, OTA config | >= 60 deg | 77.67 | 81.46 | 75.48 | OTA extracted | `stability` of `signoff/ota.toml` (CI) |
| common-mode phase margin | >= 45 deg | 93.97 | 92.85 | 94.17 | extracted core | `stability` (CI) |
| common-mode phase margin, CMFB config | >= 45 deg | 94.84 | 93.5 | 95.33 | CMFB extracted | `stability` of `signoff/cmfb.toml` (CI) |
| resonator loss d | 0 to 0.01 | 0.004071 | 0.005607 | 0.002779 | extracted core | `ringdown` (CI) |
| resonator loss d, resonator config | 0 to 0.01 | 0.00394 | 0.005414 | 0.002608 | resonator extracted | `ringdown` of `signoff/resonator.toml` (CI) |
| resonance | 9.95 to 10.05 MHz | 9.99 | 9.999 | 9.988 | extracted core | `ringdown` (CI) |
| resonator loss d, 8 mismatch samples at typical | 0 to 0.01 | 0.003978 to 0.004197 | | | extracted core | `ringdown` (CI) |
| resonance, 8 mismatch samples at typical | 9.95 to 10.05 MHz | 9.988 to 9.991 | | | extracted core | `ringdown` (CI) |
| wake-up: supply current 1 us after PD release | within 1 % | 0.326 | 0.165 | 0.141 | extracted core | `wakeup` (CI) |
| wake-up: output common mode 1 us after PD release | within 10 mV | 3.49 | 2.62 | 4.25 | extracted core | `wakeup` (CI) |
| power-down current (stretch) | <= 1 uA at fast |  |  | 1.874 | extracted core | `powerdown` (CI, judged at fast only) |
| OTA tail Vds at full swing plus kick (project) | >= 100 mV | 263.2 | 146.9 | 383.2 | extracted core | `ota_headroom` (CI) |
| smallest cascode Vds (project) | >= 80 mV | 149 | 129.9 | 168.7 | extracted core | `ota_headroom` (CI) |
| bootstrapped Vgs, channel 0.3 to 0.9 V (project) | >= 972 mV | 1146 | 1034 | 1253 | schematic | `bootstrap` (CI, switch subcircuits from the schematic without wire loads) |
| largest bootstrap terminal voltage (project) | <= 1320 mV | 1262 | 1198 | 1361 | schematic | `bootstrap` (CI) |
| F, S, H order errors after PD release, CLK high (project) | 0 | 0 | 0 | 0 | schematic | `clocks` (CI) |
| F, S, H order errors after PD release, CLK low (project) | 0 | 0 | 0 | 0 | schematic | `clocks` (CI) |
| S-path A opens before F-path A (project) | >= 100 ps | 263.1 | 422.2 | 187.9 | schematic | `clocks` (CI) |
| F-path A opens before the B switches (project) | >= 100 ps | 272.8 | 475.4 | 177.4 | schematic | `clocks` (CI) |
| all-open gap (project) | >= 100 ps | 1046 | 2049 | 585 | schematic | `clocks` (CI) |
| half-period skew of the sampling edge (project) | <= 15 ps | 1.119 | 6.038 | 4.581 | schematic | `clocks` (CI) |
| comparator decision, 1 mV input (project) | <= 4 ns | 2.149 | 3.338 | 1.814 | schematic | `comparator` (CI) |
| valid low after the strobe falls (project) | <= 0.2 ns | 0.0974 | 0.1411 | 0.0725 | schematic | `comparator` (CI) |
| DAC break-before-make (project) | >= 20 ps | 92.21 | 152.5 | 61.7 | schematic | `dac_driver` (CI) |
| bitstream gain, -6 dBFS at 10.078 MHz | within 1 dB | -0.0003 dB | | | extracted core | `modulator` of `benches/long.toml`, not in CI |
| bitstream gain, -6 dBFS at 10.078 MHz | within 1 dB | -0.037 dB | -0.06 dB (earlier circuits) | -0.03 dB (earlier circuits) | schematic, before the core was drawn | `modulator` of `benches/long.toml`, not in CI |
| power while converting | <= 1.2 mW at typical | 0.665 mW | | | extracted core | same `modulator` run |
| power while converting | <= 1.2 mW at typical | 0.549 mW | 0.425 mW (earlier circuits, not judged) | 0.687 mW (earlier circuits, not judged) | schematic, before the core was drawn | same `modulator` runs |
| supply rejection, 20 mVpp VDD tone | >= 40 dB | 58.9 dB | 62.0 dB | 89.5 dB | schematic, before the core was drawn | `supply` of `benches/long.toml`, not in CI |
| supply rejection, 3 mismatch samples at typical | >= 40 dB | 57.3 to 67.2 dB | | | schematic, before the core was drawn | `supply` of `benches/long.toml` with `--samples 3` |
| SNDR | >= 42 dB at typical | 66 dB (earlier circuits) | | | schematic, before the core was drawn | `spectrum` of `benches/long.toml`, not in CI |

"Earlier circuits" are the runs made before the vbcp diode, CMFB switch, DAC driver and clock generator delay-stage changes of the last revision; they have not been run again. The SNDR record's bitstream is periodic with the 512-sample period of the input tone, because the simulation has no noise, so its in-band error is a set of tones rather than a noise floor.

Other figures from the same runs: OTA DC loop gain 52.2 dB at typical with the core extracted, against a design target of 60 dB, and 50.8 dB at full swing plus kick at slow (`stability`, `ota_headroom`). Comparator kick-back 11.5 mV common mode at typical, and its power-down current under 0.1 uA at every corner. The strobe rises 10.2, 13.5 and 8.9 ns after the CLK edge at typical, slow and fast (`clocks`). The bootstrapped switch draws 9 to 26 fC from its sense side at turn-on for channels of 0.3 to 0.9 V (`bootstrap`), which is the charge of its bottom-plate parasitic alone (R18). The power-down current at fast is 1.2 uA in the clock generator, 0.91 uA of it with CLK stopped, 0.23 uA in the OTA, 0.21 uA in the resonator and 0.15 uA in the bias (a meter in each block's supply, on the circuits before the last revision).

## Crossings

`make crossings` runs at the five crossings of the specification's ranges that CI does not run: ss at 1.08 V and 85 C with wcs passives, ff at 1.08 V and 85 C with bcs passives, ff at 1.32 V and -20 C with bcs passives, ss at 1.08 V and -20 C with bcs passives, and ff at 1.32 V and 85 C with wcs passives. It simulates the netlists that CI simulates: the resonator, OTA and CMFB from their extracted layouts, and the bias, comparator, DAC driver and clock generator as schematics with estimated wire loads. The `bootstrap` bench takes its switch subcircuits from the resonator's schematic, as in CI. `signoff run benches/crossings.toml --only spec` judges the `ringdown` bench there against the specification's loss and resonance limits, and `signoff sim` prints the figures of the block benches `stability`, `ota_headroom`, `clocks`, `comparator`, `bootstrap` and `dac_driver`, which are held to the project rows below. `supply`, `wakeup`, `powerdown` and `spectrum` were not run at the crossings, so their rows are known at the sign-off corners alone.

The ring-down at the crossings (`signoff run benches/crossings.toml --only spec`, extracted core):

| crossing | d | d_small | resonance |
|---|---|---|---|
| ss, 1.08 V, 85 C, wcs passives | 0.00759 | 0.00765 | 9.994 MHz |
| ff, 1.08 V, 85 C, bcs passives | 0.00349 | 0.00341 | 9.988 MHz |
| ff, 1.32 V, -20 C, bcs passives | 0.00237 | 0.00226 | 9.988 MHz |
| ss, 1.08 V, -20 C, bcs passives | 0.00252 | 0.00261 | 9.996 MHz |
| ff, 1.32 V, 85 C, wcs passives | 0.00521 | 0.00512 | 9.991 MHz |

With the sign-off corners, d lies between 0.00226 and 0.00765 over all eight. The bitstream gain at ss, 1.08 V, 85 C is +0.62 dB (`signoff sim benches/crossings.toml modulator --corner slow_hot`, extracted core), within the 1 dB of the specification. The modulator bench ran at no other crossing.

In the block benches' figures at the crossings (`signoff sim benches/crossings.toml` of the six benches, extracted core) every project row holds except the bootstrap's terminal voltage, which is listed in `signoff/pending`:

| crossing | bench | figure | limit |
|---|---|---|---|
| ff, 1.32 V, -20 C | `bootstrap` | largest terminal voltage 1371.7 mV | <= 1320 mV |
| ff, 1.32 V, 85 C, wcs passives | `bootstrap` | largest terminal voltage 1360.5 mV | <= 1320 mV |

The nearest figures to their limits at the crossings are the smallest cascode Vds, 85.3 mV (ff, 1.08 V, 85 C, on the NMOS side), the smallest differential phase margin, 76.6 degrees (ff, 1.32 V, -20 C), the F-path A ahead of the B switches, 165 ps (ff, 1.32 V, -20 C), the slowest comparator decision, 3.34 ns (ss with bcs passives), the largest half-period skew, 6.2 ps (ss with bcs passives), and the smallest DAC break-before-make, 57.5 ps (ff, 1.32 V, -20 C). The OTA's loop gain at full swing plus kick falls to 37.5 dB at ff, 1.08 V, 85 C. The strobe comes 8.6 to 12.7 ns after the CLK edge.

## Loss capacitor

The resonator's loss is d = 1/(A β) + (Cl - Cpa)/C + e, with C = Cs + Cd + Cl on node A (about 1.01 pF), A β the OTA's loop gain in the feedback role, Cpa the parasitic on node A that follows the output, and e the share of y that has not settled when the next sample is taken. Cl is wired from node A to out (R16). The extracted wiring puts 12.96 fF from each node A to vss, which does not scale with the MIM corner as Cs, Cd and Cl do, so d rises with wcs passives and falls with bcs. The loop gain is 49.9 to 53.7 dB over the corners and crossings (`stability`), which gives 0.002 to 0.003 of d.

The feedback path closes 3.2 ns after the CLK edge at typical and 5.4 ns after it at ss, 1.08 V, 85 C, and the output then also charges the sampling path through its node A. That path's bottom plates reach the input and VCM through the input-sample and VCM gates, which are therefore 7 um, the size of the feedback and DAC gates. With the 3 um and 4 um gates of the earlier resonator, e alone was about 0.005 at that crossing, where d reached 0.0109 (see the design failures).

Cl is 14.6 fF (3.07 um square). It was sized on the drawn core from extraction: 20.7 fF gave d = 0.0101 and 16.1 fF gave 0.0056 at typical. With the present gates d is 0.00407 at typical, 0.00561 at slow and 0.00278 at fast (`signoff sim signoff/benpnp.toml ringdown`, extracted core), and 0.00226 to 0.00765 over the crossings above.

## Simulation cost and Newton stops

CI has to fit in 200 CPU-minutes, so that a 2-core machine finishes inside its 120-minute limit. Counted in Newton iterations, which are the same on every machine, the cost of the whole macro is set by its MOSFET count (PSP evaluations are about 90 % of the CPU time) and by the iterations a 25 ns sample needs. The `modulator` bench prints both counts from ngspice's `rusage`.

| run | MOSFETs | step limit | Newton iterations a sample | accepted time points a sample |
|---|---|---|---|---|
| `modulator` of `benches/long.toml`, typical, whole run | 631 | 0.1 ns | 1383 | 330 |
| same, with the first clock generator and DAC driver | 650 | 0.1 ns | 1443 | 335 |
| stress deck from 0.2 to 0.9 us (before the RST release, strobe held), typical | 631 | 2 ns | 716 (787 slow, 655 fast) | 121 |
| same, with the long-channel delay stages | 650 | 2 ns | 799 | 131 |
| stress deck to 3 us, typical, with the strobe's edges placed on time points by a source (diagnostic copy) | 650 | 2 ns | 1022 | |

With the 0.1 ns limit the whole-macro benches of the specification come to about 9,300 samples, some 600 CPU-minutes. CI runs the block benches, `powerdown`, `wakeup` and `ringdown`, and `supply`, `modulator` and `spectrum` stay in `benches/long.toml`. The ring-down takes both impulse amplitudes in one record of 110 samples, with RST raised for 100 ns between them, where two records of 70 samples each were run before. At typical on the schematic this gave d within 0.000003 and d_small within 0.000007 of the two records, with 22 % fewer Newton iterations. Each ring lasts 37 samples, whose fit, tried on the earlier 2.2 us records cut short, gave d within 0.00002 of the whole records at the corners and within 0.0003 over the mismatch samples. A 0.2 ns step limit cost 17 % fewer iterations but stopped two of eight mismatch samples. With the drawn core extracted a ring-down costs about 1.43 times the schematic's CPU time at typical (733 s against 513 s for the same 110 samples, the two runs side by side on an otherwise idle machine, the extracted one with the 20.7 fF loss capacitor and the narrower input-sample and VCM gates), because Magic writes every gate finger as its own device and the macro then held 860 MOSFET instances instead of 631 (884 now). Even without a step limit a sample would cost about 700 to 1000 iterations, because about 97 of its 120 accepted time points fall in the first 4 ns after each CLK edge, where the clock generator's cascade, the bootstrap drives and the OTA's settling follow one another.

A step limit of 0.5 ns or more is not yet possible. `make stress` runs the modulator's tone for 10 us with a 2 ns limit at the three corners and the five crossings. Its last run, on the present circuits, stopped at every one of them, between 0.93 and 1.51 us, each at the first strobes after the RST release ("timestep too small ... trouble with node vdd"):

| corner | typical | slow | fast | ss, 85 C | ff, 1.08 V, 85 C | ff, -20 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|---|---|---|
| stop, us | 0.933 | 0.964 | 0.957 | 0.988 | 0.933 | 1.208 | 0.937 | 1.509 |

The strobe ramp's trip is the one event of a sample that nothing before it announces, so the step has grown to its limit, and one Newton solve then carries the trip, the strobe and the comparator's decision. With the strobe's edges placed on time points the stress deck ran 3 us at typical and stopped in the clock generator's own stages at slow and fast. With a 0.5 ns limit the ring-down deck stopped at 1.39 us at a strobe, and with the strobe held low (and the previous clock generator) at 0.98 us, 2.6 ns after a CLK edge as the state flops switched. The design failures (`doc/failures.rst`) record these runs and the circuit changes and simulator options tried.

## Set-up and use

On a fresh machine of this project's kind, two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | installs the Python packages if needed, simulates the modulator at typical (`modulator` bench of `benches/long.toml`, about 55 minutes), prints its figures and writes the spectrum of its last 512 decisions to `doc/spectrum.png` |
| `make check` | installs the Python packages if needed, runs the measurement tests, draws the three layouts and then runs `signoff run` on `signoff/resonator.toml`, `ota.toml`, `cmfb.toml` and `benpnp.toml` |

`make bench BENCH=clocks CORNER=slow` runs one CI bench at one corner while you design. `make long CORNER=typical` runs the whole-macro benches that CI does not run, `make spectrum` runs the 2048-decision SNDR record (about 2.5 hours), `make stress` runs the Newton-stop stress and `make crossings` the ring-down rows and the block benches at the crossings. `make run CORNER=fast` runs the main job at another corner.

The project needs these tools, which it does not install: the sign-off command `signoff`, ngspice 45 with the kit's OSDI models, KLayout 0.30 with Python (`.ci/run` installs the distribution's package if `klayout` is missing), and the IHP SG13G2 PDK under `$PDK_ROOT`. It needs Python 3 with numpy, matplotlib and pytest (`requirements.txt`), which `make` installs from PyPI.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which `signoff run` prints. `signoff/benpnp.limits.toml` is a copy of the locked specification limits and must not be edited here.

## Pins

| pin | use |
|---|---|
| INP, INN | differential input, common mode VCM, full scale vref differential peak |
| REFP, REFN, VCM | bench reference: VCM = VDD/2, REFP - REFN = vref = 0.5 V |
| CLK | 20 MHz, 50 % duty within 0.04 % (see [Clock duty cycle](#clock-duty-cycle)) |
| IBIAS | 10 uA sunk by the macro |
| PD | power-down, high = off (until the sequencer exists, the benches drive the core's PD and RST) |
| RST | resonator reset, held 16 CLK periods after PD falls by the sequencer; the benches other than `wakeup` release it 0.43 us after PD, once the bias has settled |
| Q | comparator decision; the benches read it 1 ns before each CLK edge |
| VDD, VSS | 1.08 to 1.32 V, -20 to 85 C |

## Clock duty cycle

Samples are taken on both CLK edges. A difference between the two CLK halves alternates the sampling instants by ±δ and puts an image of the input tone at fs/2 - f, inside the channel, at 2π f δ relative to the tone. The budget for the whole alternation is 25 ps, which keeps the image of a 10.078 MHz tone under -56 dBc and costs under 1 dB of SNDR. The clock generator's own skew is held to 15 ps by a project row on the `clocks` bench, so the CLK source may add 10 ps, which is a duty cycle of 50 % within 0.04 %. A source that cannot hold this should be divided down from 40 MHz in front of the macro.

## Benches

Each bench is a plain ngspice deck in `benches/`. The whole-macro benches include `benches/harness.sp`, which drives the supply through 0.5 ohm, the references through 10 ohm, CLK through 50 ohm with 100 ps edges, PD and RST through 1 kohm, and IBIAS from a PMOS mirror on its own bench supply. They start from zero (`uic`), a supply ramp with PD high, and limit the time step to 0.1 ns. The drawn resonator, OTA and CMFB come from their extraction in every configuration that lists their layout. The `bootstrap` bench instantiates the resonator's switch and drive subcircuits from `circuits/resonator.sp`, which lost their estimated wire loads when the resonator was drawn, so that bench sees no wiring on them. The figures of the waveform benches come from `measure/` (a post step of signoff), whose tests in `tests/` run on synthetic records in `tests/cases/`.

| bench | circuit | figures | in CI |
|---|---|---|---|
| `stability` | OTA, CMFB and bias with the resonator itself, its phases held (one path feeding back, one sampling, one holding), Tian probe | `dm_phase_margin_deg`, `cm_phase_margin_deg` | yes, also in `signoff/ota.toml` and `signoff/cmfb.toml` |
| `ota_headroom` | OTA buffer with the outputs at VOCM ± 0.19 V plus a 90 mV kick | `tail_vds_min_mv`, `cascode_vds_min_mv` | yes |
| `clocks` | clock generator alone with its real loads (bootstrapped switches and their drives on the A lines), PD released in either CLK half | edge separations, `order_errors_high`, `order_errors_low`, `half_skew_ps`, `strobe_delay_ns` | yes |
| `comparator` | comparator driven through 1 kohm and 1.4 pF at three common modes, and in power-down | `resolve_ns`, `valid_fall_ns`, `offset_mv`, `kickback_mv` | yes |
| `dac_driver` | DAC select driver with its transmission-gate loads | `break_before_make_ps` | yes |
| `bootstrap` | six bootstrapped switches on three drives, 1 pF loads, channels 0.3, 0.6, 0.9 V, the clock generator's phase timing | `vgs_boost_min_mv`, `vmax_terminal_mv`, `ron_ohm`, turn-on charge | yes |
| `powerdown` | whole macro with PD high and CLK running | `idd_ua` | yes (fast) |
| `wakeup` | whole macro from PD release, RST 16 clocks later | `bias_error_pct` (supply current over two CLK periods against its settled value), `ocm_error_mv` | yes |
| `ringdown` | whole macro with REFP = REFN = VCM, one record: a one-sample impulse at 10 % of full scale, RST for 100 ns, then one at 50 %, each followed by 37 ring samples | `d`, `f0_mhz`, `d_small`, `f0_small_mhz` | yes |
| `supply` | same, input tone then 20 mVpp VDD tone at 10.078125 MHz, joint tone and ring fit | `rejection_db` | no |
| `modulator` | whole macro, -6 dBFS at 10.078125 MHz, last 512 decisions, Hann, bin 129 | `gain_db`, `power_mw`, `iterations_per_sample`, `timepoints_per_sample` | no |
| `spectrum` | whole macro, last 2048 decisions | `sndr_db` | no |
| `stress` | the modulator's tone for 10 us with the sequencer's 16 clocks of reset and a 2 ns step limit (`benches/crossings.toml`) | `end_us` | no |

The wake-up deck keeps one record a corner. A start with the CMFB node 0.5 V off its level repeats it, because the CMFB preset sets that node within nanoseconds (R15). The earlier deck ran three records, two of them such repeats.

## CPU time

CPU times are for one ngspice run on one thread of this machine.

| run | CPU time |
|---|---|
| `stability`, `ota_headroom`, `bootstrap`, `dac_driver` | under 10 s each |
| `clocks`, `comparator` | about 3 to 4 min each |
| `wakeup` | about 5 min a corner (68 samples) |
| `ringdown` | about 9 to 11 min a run with the core extracted (one record of 110 samples) |
| whole macro, 631 MOSFETs, 0.1 ns step limit | about 4 s a sample at typical |

The last CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores: tests, the three layouts and `signoff run` on `signoff/resonator.toml`, `ota.toml`, `cmfb.toml` and `benpnp.toml`) took 57 min 39 s of wall time and 237.2 min of CPU (user plus system). That is over the 200 CPU-minutes that CI may use, and over the 45-minute wall-time aim. The resonator configuration alone took 27 minutes of wall time, because signoff runs its three faults one after another, each on three cores. With the drawn core extracted a whole-macro run costs about 1.43 times its schematic. The run ended in SIGNOFF FAIL for two reasons, both mended after it and not yet run again in a whole CI run. Two resonator faults failed to build (see the design failures, TMPDIR), and the rows of `signoff/benpnp.toml` had pending rows although that configuration (kind models) met them on the extracted core, so signoff asked for those rows to be removed. After the mend `signoff run signoff/resonator.toml --only faults` built all three faults, and the loss-capacitor fault drove d to -0.0257 at typical and -0.0209 at slow.

## Open items

Every row that is not met and every part not built yet stands in `signoff/pending` with its reason. In `signoff/resonator.toml`, `ota.toml` and `cmfb.toml` (kind analog) signoff holds each row open while a block of its bench is not drawn yet (bias, comparator, DAC driver, clock generator), and judges the row's figures on the same netlists as its `ROW/schematic` item, which still gates CI. `signoff/benpnp.toml` judges its rows on the extracted core with those blocks as schematics. At about 4 s of CPU a sample the supply, modulator and spectrum benches stay outside CI, and a step limit above 0.1 ns still ends runs with a Newton stop at the strobe. On the extracted core the modulator bench ran at typical (bitstream gain and power met) and at ss, 1.08 V, 85 C (bitstream gain met), and the supply and spectrum benches were not run. Outside CI, on the schematics before the core was drawn, the supply rejection is met at all three corners and over three mismatch samples, the bitstream gain at all three corners and the power at typical. The bootstrap's terminal voltage is over 1320 mV at fast, from switching overshoot with VDD at the limit. The power-down current (a stretch row) is 1.9 uA at fast on the earlier circuits, 1.2 uA of it in the clock generator. The real-number model, the wake-up sequencer and the model and logic faults are not built yet. Three resonator faults run in CI in `signoff/resonator.toml`: `tests/faults/cl_on_vcm.patch` (the loss capacitor's far plate on vcm, in the schematic and the layout), which drives d below zero, `tests/faults/unit_wrong_plate.patch` (one Cs unit's bottom plate strapped to bd in the layout alone), which LVS catches, and `tests/faults/a_drive_swap.patch` (the two node-A drives of one branch swapped, in the schematic and the layout), which leaves no ring that the fit accepts. signoff counts only an item that goes from pass to fail as caught, so the last stands in `signoff/pending` with a 'tool:' reason.

Design failures met so far are in `doc/failures.rst`, and the design review is in `doc/design_review.rst`.
