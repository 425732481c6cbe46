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

RESULTS_TABLE

## Set-up and use

On a fresh machine of this project's kind, two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | installs the Python packages if needed, simulates the modulator at typical (`modulator` and `spectrum` benches), prints the figures and writes `doc/spectrum.png` |
| `make check` | installs the Python packages if needed, runs the measurement tests and then `signoff run signoff/benpnp.toml` |

`make bench BENCH=ringdown CORNER=slow` runs one bench at one corner while you design. `make run CORNER=fast` runs the main job at another corner.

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

BENCH_TABLE

## CPU time

CPU_TABLE

## Open items

Every row that is not met and every part not built yet stands in `signoff/pending` with its reason. In short: OPEN_SUMMARY

Design failures met so far are in `doc/failures.rst`, and the design review of the plan is in `doc/design_review.rst`.
