# vibtrim

vibtrim is a trimmable 2.44 GHz low-noise amplifier hard macro for SKY130. It is an inductively degenerated cascode LNA with a 4-bit capacitor bank across the input device's gate and source. The bank sets the input resonance after manufacture. A switched shunt across the drain tank gives a gain step of about 17 dB for strong signals. A source-follower buffer drives the mixer input, and a peak detector on the buffer output gives a tester a DC level from which a Python procedure picks the trim code. The macro runs from 1.62 to 1.98 V between -40 and 85 C. The gate, source and drain coils are lumped parts of Q 8 outside the macro.

```
 source     gate coil                vibtrim_core                         vibtrim_buffer       mixer input
 50 ohm --- Lg --- RFIN --Cblk--+-- M1 --- M2 --- DRN --- Ld --- VDD
                                |    |             |
                          R_B --+   SRC --- Ls     +--- source follower --Cout-- OUT --- 1 kohm || 150 fF
                           |    |                  |                               |
                 IREF --- mirror  bank B[3:0]      |                  vibtrim_detector --- DETP, DETN
                                                   +--- vibtrim_bypass: DC block, switch, R to VSS (BYP)
```

## Results

The figures below come from the CI run of commit 85a1ed1 (`.ci/run` on a clean clone with an empty HOME, 29.8 minutes on 8 cores and 131 CPU-minutes), copied from the `spec/table.md` of `signoff run signoff/vibtrim.toml` and `signoff run signoff/vibtrim_core.toml`. Both runs end in SIGNOFF PASS. The spec check of the CI run of commit 501c189 gave the same values, but its fault check lost the starved-replica fault at ss_hot (`doc/failures.rst`). In `signoff/vibtrim.toml` the core is the extracted layout of vibtrim_core (capacitance only, Magic) with the schematic buffer, detector and bypass leaf, so signoff marks every row "on the schematic". Every corner is included, and the mismatch rows use 8 fixed seeds at typical. Lg is 16.5 nH. The rows on the model come from the behavioural model (`doc/model.rst`), fitted in the same run from the extracted core and the schematic leaves. The rows from "IIP3 of the trimmed transistors" down come from the budgets beyond the specification, those from "Gain at 2.44 GHz in high gain minus bypass" down from the bypass gain step. `doc/datasheet.rst` gives the same figures with their margins, both modes side by side, and the linearity, device voltages and currents by corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient gain, half source EMF to mixer input, code 8, typical | at least 12 | 24.937 | dB | tt | 24.937 | 24.937 | met on the schematic |
| Transient gain, half source EMF to mixer input, code 8 | at least 12 | 23.735 | dB | ss_hot | 23.735 | 25.773 | met on the schematic |
| Voltage gain, half source EMF to mixer input, 2.44 GHz, after trim | at least 12 | 23.843 | dB | ff_hot | 23.843 | 26.088 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source, after trim | at most 5 | 4.0677 | dB | ss_hot | 2.5293 | 4.0677 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -8 | -9.1384 | dB | ss_hot | -9.873 | -9.1384 | met on the schematic |
| Least mu factor from 10 MHz to 20 GHz, 50 ohm at both ports, after trim (mu > 1; 1.001 is the least printed value above 1) | at least 1.001 | 1.0911 |  | ss_hot | 1.0911 | 1.1262 | met on the schematic |
| Trim code against the code of maximum gain at 2.44 GHz | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Codes left between the trim code and either end of the bank | at least 2 | 3 | codes | ff_cold | 3 | 7 | met on the schematic |
| Supply power, idle, from a transient | at most 13 | 8.4236 | mW | tt | 8.4236 | 8.4236 | met on the schematic |
| Detector output within 1% of its final step after a -30 dBm tone starts | at most 30 | 17.649 | ns | ss_hot | 10.55 | 17.649 | met on the schematic |
| Trim code against the code of maximum gain, mismatch samples | at most 1 | 0 | LSB | tt sample 1 | 0 | 0 | met on the schematic |
| Noise figure after trim, mismatch samples | at most 5 | 3.4063 | dB | tt sample 1 | 3.3124 | 3.4063 | met on the schematic |
| Input IP3, two tones at 2.44 GHz, on the model | at least -15 | -13.762 | dBm | ss_cold | -13.762 | -10.312 | met on the schematic |
| Model gain at 2.44 GHz against the transistors, same corner | at most 1 | 0.0939 | dB | ss_hot | 0.0078 | 0.0939 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz at code 8, before trim | at most -8 | -7.3974 | dB | ff_hot | -15.623 | -7.3974 | missed on the schematic (stretch) |
| Voltage gain at 2.44 GHz at code 8, before trim | at least 12 | 23.764 | dB | ff_hot | 23.764 | 25.907 | met on the schematic (stretch) |
| Noise figure after trim, typical | at most 3.5 | 3.3548 | dB | tt | 3.3548 | 3.3548 | met on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -12 | -9.1384 | dB | ss_hot | -9.873 | -9.1384 | missed on the schematic (stretch) |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, trim code more than one LSB from the code of maximum gain | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, worst S11 from 2.40 to 2.48 GHz above -8 dB at the trim code | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, refused by the search | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| IIP3 of the trimmed transistors at the held code, two tones of -40 dBm each at 2.43 and 2.45 GHz, 2 pF on each detector output | at least -15 | -13.027 | dBm | ss_cold | -13.027 | -10.096 | met on the schematic |
| Input 1 dB compression point of the trimmed transistors at the held code, one tone at 2.44 GHz, levels 2 dB apart | at least -25 | -23.459 | dBm | ss_cold | -23.459 | -19.951 | met on the schematic |
| Model IIP3 against the transistors' at -40 dBm per tone, same corner and code | at most 1 | 0.7337 | dB | ss_cold | 0.0037 | 0.7337 | met on the schematic |
| Model input 1 dB compression point against the transistors', same corner and code | at most 1 | 0.8189 | dB | tt | 0.2542 | 0.8189 | met on the schematic |
| Peak abs(Vgs), abs(Vgd) or abs(Vds) of any MOSFET minus the larger of 1.95 V and the supply, -24 dBm at the held code | at most 0 | -30.27 | mV | ff_hot | -352.5 | -30.27 | met on the schematic |
| Detector supply current with DETEN low, from a transient | at most 1 | 0.0036915 | uA | ff_hot | 2.5351e-05 | 0.0036915 | met on the schematic |
| Change of OUT's gain at 2.44 GHz between DETEN high and low | at most 0.05 | 0.0066697 | dB | ff_cold | 0.0043872 | 0.0066697 | met on the schematic |
| Time after DETEN rises, with a -30 dBm tone on, until DETP - DETN stays within the code-step bench's reading budget | at most 1000 | 175 | ns | ss_cold | 100 | 175 | met on the schematic |
| Supply power in high gain with DETEN low, idle, from a transient | at most 8.5 | 8.4236 | mW | tt | 8.4236 | 8.4236 | met on the schematic |
| Junctions forward-biased past the model's range (nfet 0.3 V, pfet 0.1 V), -24 dBm in high gain at the held code, the bypass shunt off | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gain at 2.44 GHz in high gain minus bypass, at the held code | at least 15, at most 19 | 16.681 | dB | ff_hot | 16.681 | 17.272 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz in bypass, at the held code | at most -8 | -8.5139 | dB | ss_hot | -9.5388 | -8.5139 | met on the schematic |
| Code of maximum gain in bypass, distance from the held code | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Least mu from 10 MHz to 20 GHz in bypass, at the held code | at least 1 | 1.0911 |  | ss_hot | 1.0911 | 1.1262 | met on the schematic |
| Noise figure at 2.44 GHz in bypass from .noise, 50 ohm source, at the held code | at most 10 | 7.8 | dB | ss_hot | 4.7379 | 7.8 | met on the schematic |
| IIP3 of the transistors in bypass at the held code, two tones of -40 dBm each at 2.43 and 2.45 GHz | at least -10 | -8.7617 | dBm | ff_cold | -8.7617 | -6.6208 | met on the schematic |
| Input 1 dB compression point of the transistors in bypass at the held code, one tone at 2.44 GHz, levels 2 dB apart | at least -20 | -17.742 | dBm | ff_cold | -17.742 | -15.364 | met on the schematic |
| Time after a BYP edge of 100 ps through 1 kohm, with a -30 dBm tone on, until OUT's amplitude stays within 0.5 dB of its final value, the longer direction | at most 100 | 17.13 | ns | ss_cold | 8.93 | 17.13 | met on the schematic |
| Peak abs(Vgs), abs(Vgd) or abs(Vds) of any MOSFET minus the larger of 1.95 V and the supply, -15 dBm in bypass at the held code | at most 0 | -25.04 | mV | ff_hot | -346.8 | -25.04 | met on the schematic |
| Model gain in bypass against the transistors' at 2.44 GHz, same corner and code | at most 1 | 0.114 | dB | ss_hot | 0.0372 | 0.114 | met on the schematic |
| Model IIP3 in bypass against the transistors' at -40 dBm per tone, same corner and code | at most 1 | 0.2609 | dB | ss_hot | 0.0186 | 0.2609 | met on the schematic |

The two mu rows take 50 ohm at both ports, with the mixer load kept on OUT inside the two-port. Every binding row is met. Two stretch rows, which gate nothing, are missed: S11 after trim reaches -9.14 dB against -12 dB, and S11 at code 8 before trim -7.40 dB at ff_hot against -8 dB. `signoff/pending` is empty.

The drawn core alone, from `signoff run signoff/vibtrim_core.toml` (DRC clean, LVS matched, the planted layout slip caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure of the core at 2.44 GHz from .noise, 50 ohm source, coils of Q 8, at its code of maximum gain | at most 5 | 3.9381 | dB | ss_hot | 2.4453 | 3.9381 | met |

| Corner | Trim code | Code of maximum gain | NF (dB) | NF at commit d99821f (dB) | S11 at the trim code (dB) | S11 one code below (dB) | Gain step (dB) | NF in bypass (dB) | S11 in bypass (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 7 | 3.3548 | 3.4116 | -9.46 | -8.58 | 17.27 | 6.41 | -8.96 |
| ss_cold | 4 | 4 | 2.7788 | 2.8172 | -9.42 | -8.38 | 17.15 | 5.08 | -8.70 |
| ss_hot | 4 | 4 | 4.0677 | 4.1446 | -9.14 | -8.13 | 16.92 | 7.80 | -8.51 |
| ff_cold | 12 | 12 | 2.5293 | 2.5692 | -9.87 | -9.23 | 17.04 | 4.74 | -9.54 |
| ff_hot | 12 | 12 | 3.7230 | 3.7952 | -9.83 | -9.18 | 16.68 | 7.08 | -9.53 |

In high gain, NF is within 0.08 dB of the CI run of commit d99821f, before the bypass leaf, at every corner, and lower at each: the smaller gate stopper of the buffer more than pays for the leaf's off state on DRN (4.0677 against 4.1446 dB at ss_hot, and 3.3548 against 3.4116 dB at typical).

## Commands

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Python 3 with the packages in `requirements.txt`, and `signoff`. matplotlib, which the specification does not name, draws the datasheet plots.

```
make check                              # build, pytest, signoff run on every configuration, open items
make sim BENCH=trimmed CORNER=ss_hot    # one bench at one corner while you design
```

`make model` compiles the behavioural model `model/vibtrim.va` with OpenVAF into `build/model/vibtrim.osdi`; `make check` does so first. `make layout` draws vibtrim_core in Magic and writes its GDS to `build/layout/`, and `make layout-picture` redraws `doc/vibtrim_core_layout.png`. `make codes` runs the AC sweep of all 16 codes at typical and prints gain and worst S11 by code, and `make bank-unit` prints the capacitance and loss steps of one full and one half bank unit at 2.44 GHz and typical. `make centre` prints the first-order centre study of the input loop as it was sized on the schematic of the first cut. `make plots` draws the datasheet plots `doc/s11_trimmed.png`, `doc/gain_by_code.png`, `doc/nf_by_corner.png`, `doc/detector_step.png` and `doc/gain_bypass.png` from the run folder of `signoff run signoff/vibtrim.toml` (`RUN=build/signoff/vibtrim` by default); it runs no simulation.

These runs are too long for CI and are run by hand:

| Command | Run |
|---|---|
| `make gate-resistance CORNER=ss_hot` | trimmed bench on the extracted core with M1's estimated gate resistance (`GATE_OHMS`, 2.0 ohm) in series with its fingers |
| `make crossings` | function, detector, trimmed and bypass benches at the four crossings of process, supply and passives (`doc/crossings.rst`) |
| `make window` | trimmed bench at typical with the coils at Q 7 to 10 and with 0.1 and 0.2 nH of ground return in series with Ls (`doc/window.rst`) |
| `make model-sweep` | the model's gain against the transistors' at every code, its compression and its two-tone intercept against tone level, at every corner (`doc/model.rst`) |
| `make detector-load` | detector bench at every corner with 3, 5 and 10 pF on each output (`doc/datasheet.rst`) |
| `make codestep CORNER=ss_cold` | detector reading after code steps with the tone on, to set the tester's wait |
| `make averaging CORNER=tt` | reading noise against averaging time, an estimate from .noise |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow. `signoff run signoff/vibtrim.toml` simulates every bench at the five corners of the specification and at 8 mismatch seeds, and holds each figure to the specification's limits. Its core is the extracted layout of vibtrim_core with the schematic buffer and detector. `signoff run signoff/vibtrim_core.toml` runs DRC, LVS and the core's own noise figure on the drawn core alone, and a planted slip in a copy of the layout script (two bank units' bits exchanged) that LVS must catch. `signoff/vibtrim.toml` plants five circuit slips, each in a copy: the bias mirror's replica drawn as wide as M1 in both the netlist and the layout, which the model's IIP3 row must catch, a detector filter resistor typed a decade long, which the detector's settling row must catch, the detector's bias resistor returned past its power-down switch, which the detector's off-current row must catch, and in the bypass leaf BYP's sense inverted and the shunt resistors typed a decade low, which the gain-step row must catch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | inner end of the gate coil Lg |
| SRC | inout | source of M1, to the degeneration coil Ls |
| DRN | inout | cascode drain, to the load coil Ld from VDD |
| OUT | output | buffer output, drives the mixer input |
| DETP, DETN | output | detector and reference levels; the tester reads DETP - DETN |
| B3 to B0 | input | trim code at CMOS levels, B3 is the MSB; a pin held high draws 5.5 to 13 uA into SRC |
| IREF | input | 100 uA reference current into the mirror |
| DETEN | input | detector enable at CMOS levels, high for on; hold it low outside trim |
| BYP | input | gain step at CMOS levels, high for bypass; hold it low during trim; held high it draws 4 to 13 uA |
| VDD, VSS | supply | 1.62 to 1.98 V |

Every bench drives VDD and VSS as ideal supplies, with VSS on the ground to which Ls and the signal source return. Return VSS to that ground with no more inductance than the ground return that Ls allows, and decouple VDD to VSS at the macro. A bond wire on VSS alone, with no decoupling on the die, makes the amplifier oscillate.

The coils that the benches use are Lg = 16.5 nH, Ls = 0.05 nH and Ld = 6 nH, each with a series loss for Q 8 at 2.44 GHz. Lg is centred on the extracted core. The source inductance counts the ground return, and S11 after trim depends on it, so keep it at 0.05 nH.

Every bench loads DETP and DETN each with 2 pF to ground and no resistance, so the tester's input on each must be 2 pF or less and draw no DC current.

## Trim procedure

The tester trims each part once, at 27 C and 1.8 V, with a -30 dBm tone at 2.44 GHz on the input. It drives BYP low, because in bypass the readings fall under the span floor, and keeps it low through the sweep. It then raises DETEN and waits 1 us for the detector to wake, which takes 100 to 175 ns over the corners (enable bench). For each code from 15 down to 0 it then sets the code on B3 to B0, waits 30 ns, and reads DETP - DETN averaged over 10 us. After the sweep it lowers DETEN, and the detector then draws 4 nA or less. The procedure keeps the largest reading, stepping from code 15 down, so only an exact tie goes to the higher code. The 100 uV tie is used only to refuse a sweep. It refuses a sweep that is not 16 finite readings, a sweep whose span is under 2 mV, a maximum within 100 uV of code 0 or 15, and a curve with more than one peak. The system then holds the code on the trim pins.

The procedure is `vibtrim/trim.py`, and the trimmed bench (`vibtrim/trimmed.py`) runs it in simulation. ngspice's devices are silent in a transient, so the bench adds the reading noise afterwards. That noise is an estimate: the detector's output noise from .noise at the production conditions without the tone, flicker noise included, plus the carrier's noise through the detector's slope, drawn as a seeded time series at the tester's timing and averaged as the tester does. It comes to about 47 uV rms per reading at every corner. The bench runs the unchanged search on 8192 noisy sweeps and prints the share of picks more than one code from the code of maximum gain, of picks whose S11 misses -8 dB, and of refused sweeps.

After a code change with the tone on, a bit that turns off kicks the gate, so the tester must wait before it reads. The code-step bench (`make codestep`) steps 3 to 4, 7 to 8, 8 to 7 and 11 to 12 and prints the shortest wait after which the reading stays within its budget. On the extracted core at ss_cold every step settles within 20 ns (8 to 7: 19 uV after 20 ns and 11 uV after 30 ns against a 97.0 uV budget, from `signoff sim` of the codestep bench on the design of commit 91ce8e6), so the tester's 30 ns wait leaves 10 ns of margin.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, the top level and the bench parts |
| `bench/` | ngspice decks of the benches |
| `vibtrim/` | trim search, the command benches (trimmed, model, model sweep, averaging, code step, two-tone, one-tone, device voltages, detector enable, bypass, mode change), the model's parameter fit, the transistor linearity runs and the two-tone reduction, RF measurements, ngspice runner, centre study, the crossings' and the application window's configurations, and the datasheet plots |
| `model/` | Verilog-A behavioural model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | Magic Tcl script of vibtrim_core and its picture script |
| `doc/` | datasheet, model, application window, design review, design failures, crossings, the layout picture and the datasheet plots |
