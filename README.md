# vibtrim

vibtrim is a trimmable 2.44 GHz low-noise amplifier hard macro for SKY130. It is an inductively degenerated cascode LNA with a 4-bit capacitor bank across the input device's gate and source. The bank sets the input resonance after manufacture. A source-follower buffer drives the mixer input, and a peak detector on the buffer output gives a tester a DC level from which a Python procedure picks the trim code. The macro runs from 1.62 to 1.98 V between -40 and 85 C. The gate, source and drain coils are lumped parts of Q 8 outside the macro.

```
 source     gate coil                vibtrim_core                         vibtrim_buffer       mixer input
 50 ohm --- Lg --- RFIN --Cblk--+-- M1 --- M2 --- DRN --- Ld --- VDD
                                |    |             |
                          R_B --+   SRC --- Ls     +--- source follower --Cout-- OUT --- 1 kohm || 150 fF
                           |    |                                                  |
                 IREF --- mirror  bank B[3:0]                         vibtrim_detector --- DETP, DETN
```

## Results

The figures below come from `.ci/run` on a fresh clone of commit 49355e9, copied from the `spec/table.md` of its two sign-off runs. In `signoff/vibtrim.toml` the core is the extracted layout of vibtrim_core (capacitance only, Magic) with the schematic buffer and detector, so signoff marks every row "on the schematic". Every corner is included, and the mismatch rows use 8 fixed seeds at typical. Lg is 16 nH.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient gain, half source EMF to mixer input, code 8, typical | at least 12 | 24.781 | dB | tt | 24.781 | 24.781 | met on the schematic |
| Transient gain, half source EMF to mixer input, code 8 | at least 12 | 23.523 | dB | ss_hot | 23.523 | 25.613 | met on the schematic |
| Voltage gain, half source EMF to mixer input, 2.44 GHz, after trim | at least 12 | 23.623 | dB | ff_hot | 23.623 | 25.96 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source, after trim | at most 5 | 3.8972 | dB | ss_hot | 2.4956 | 3.8972 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -8 | -6.915 | dB | tt | -7.644 | -6.915 | missed on the schematic |
| Least mu factor from 10 MHz to 20 GHz, 50 ohm at both ports, after trim (mu > 1; 1.001 is the least printed value above 1) | at least 1.001 | 1.0912 |  | ss_hot | 1.0912 | 1.1263 | met on the schematic |
| Trim code against the code of maximum gain at 2.44 GHz | at most 1 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| Codes left between the trim code and either end of the bank | at least 2 | 4 | codes | ss_cold | 4 | 6 | met on the schematic |
| Supply power, idle, from a transient | at most 13 | 9.2134 | mW | tt | 9.2134 | 9.2134 | met on the schematic |
| Detector output within 1% of its final step after a -30 dBm tone starts | at most 30 | 17.68 | ns | ss_hot | 10.566 | 17.68 | met on the schematic |
| Trim code against the code of maximum gain, mismatch samples | at most 1 | 1 | LSB | tt sample 8 | 0 | 1 | met on the schematic |
| Noise figure after trim, mismatch samples | at most 5 | 3.3228 | dB | tt sample 7 | 3.2012 | 3.3228 | met on the schematic |
| Input IP3, two tones at 2.44 GHz, on the model | at least -15 |  | dBm |  |  |  | not measured |
| Model gain at 2.44 GHz against the transistors, same corner | at most 1 |  | dB |  |  |  | not measured |
| Worst S11 from 2.40 to 2.48 GHz at code 8, before trim | at most -8 | -5.9732 | dB | ff_hot | -12.039 | -5.9732 | missed on the schematic (stretch) |
| Voltage gain at 2.44 GHz at code 8, before trim | at least 12 | 23.589 | dB | ff_hot | 23.589 | 25.753 | met on the schematic (stretch) |
| Noise figure after trim, typical | at most 3.5 | 3.2408 | dB | tt | 3.2408 | 3.2408 | met on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -12 | -6.915 | dB | tt | -7.644 | -6.915 | missed on the schematic (stretch) |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, trim code more than one LSB from the code of maximum gain | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, worst S11 from 2.40 to 2.48 GHz above -8 dB at the trim code | at most 0.1 | 100 | % | tt | 100 | 100 | missed on the schematic |
| Seeded sweeps of the tester's search on readings with the detector's estimated noise, refused by the search | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |

S11 after trim misses -8 dB at every corner, and with it the noisy S11 row. Both stand in `signoff/pending` with their figures, and `doc/failures.rst` gives the cause. The behavioural model and its two rows are not built yet.

The drawn core alone, from `signoff run signoff/vibtrim_core.toml` in the same CI run (DRC clean, LVS matched, the planted layout slip caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure of the core at 2.44 GHz from .noise, 50 ohm source, coils of Q 8, at its code of maximum gain | at most 5 | 3.6948 | dB | ss_hot | 2.3974 | 3.6948 | met |

| Corner | Trim code | Code of maximum gain | S11 at the trim code (dB) | S11 one code below (dB) |
|---|---|---|---|---|
| tt | 6 | 6 | -6.92 | -6.33 |
| ss_cold | 4 | 4 | -7.64 | -6.83 |
| ss_hot | 4 | 3 | -7.48 | -6.68 |
| ff_cold | 11 | 11 | -7.43 | -6.90 |
| ff_hot | 11 | 11 | -7.43 | -6.90 |

## Commands

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with the packages in `requirements.txt`, and `signoff`.

```
make check                              # build, pytest, signoff run on every configuration, open items
make sim BENCH=trimmed CORNER=ss_hot    # one bench at one corner while you design
```

`make layout` draws vibtrim_core in Magic and writes its GDS to `build/layout/`, and `make layout-picture` redraws `doc/vibtrim_core_layout.png`. `make codes` runs the AC sweep of all 16 codes at typical, and `make bank-unit` prints the capacitance and loss steps of one full and one half bank unit at 2.44 GHz and typical. `make centre` prints the first-order centre study of the input loop as it was sized on the schematic of the first cut.

These runs are too long for CI and are run by hand:

| Command | Run |
|---|---|
| `make gate-resistance CORNER=ss_hot` | trimmed bench on the extracted core with M1's estimated gate resistance (`GATE_OHMS`, 2.0 ohm) in series with its fingers |
| `make crossings` | function, detector and trimmed benches at the four crossings of process, supply and passives (`doc/crossings.rst`) |
| `make codestep CORNER=ss_cold` | detector reading after code steps with the tone on, to set the tester's wait |
| `make averaging CORNER=tt` | reading noise against averaging time, an estimate from .noise |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow. `signoff run signoff/vibtrim.toml` simulates every bench at the five corners of the specification and at 8 mismatch seeds, and holds each figure to the specification's limits. Its core is the extracted layout of vibtrim_core with the schematic buffer and detector. `signoff run signoff/vibtrim_core.toml` runs DRC, LVS and the core's own noise figure on the drawn core alone, and a planted slip in a copy of the layout script (two bank units' bits exchanged) that LVS must catch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | inner end of the gate coil Lg |
| SRC | inout | source of M1, to the degeneration coil Ls |
| DRN | inout | cascode drain, to the load coil Ld from VDD |
| OUT | output | buffer output, drives the mixer input |
| DETP, DETN | output | detector and reference levels; the tester reads DETP - DETN |
| B3 to B0 | input | trim code at CMOS levels, B3 is the MSB |
| IREF | input | 100 uA reference current into the mirror |
| VDD, VSS | supply | 1.62 to 1.98 V |

The coils that the benches use are Lg = 16 nH, Ls = 0.05 nH and Ld = 6 nH, each with a series loss for Q 8 at 2.44 GHz. Lg is centred on the extracted core. The source inductance counts the ground return, and S11 after trim depends on it, so keep it at 0.05 nH.

Every bench loads DETP and DETN each with 2 pF to ground and no resistance, so the tester's input on each must be 2 pF or less and draw no DC current.

## Trim procedure

The tester trims each part once, at 27 C and 1.8 V, with a -30 dBm tone at 2.44 GHz on the input. For each code from 15 down to 0 it sets the code on B3 to B0, waits 30 ns, and reads DETP - DETN averaged over 10 us. The procedure keeps the first maximum met from code 15 down, so readings within 100 uV of each other count as equal and go to the higher code. It refuses a sweep that is not 16 finite readings, a sweep whose span is under 2 mV, a maximum within 100 uV of code 0 or 15, and a curve with more than one peak. The system then holds the code on the trim pins.

The procedure is `vibtrim/trim.py`, and the trimmed bench (`vibtrim/trimmed.py`) runs it in simulation. ngspice's devices are silent in a transient, so the bench adds the reading noise afterwards. That noise is an estimate: the detector's output noise from .noise at the production conditions without the tone, flicker noise included, plus the carrier's noise through the detector's slope, drawn as a seeded time series at the tester's timing and averaged as the tester does. It comes to about 48 uV rms per reading at every corner. The bench runs the unchanged search on 8192 noisy sweeps and prints the share of picks more than one code from the code of maximum gain, of picks whose S11 misses -8 dB, and of refused sweeps.

After a code change with the tone on, a bit that turns off kicks the gate, so the tester must wait before it reads. The code-step bench (`make codestep`) steps 3 to 4, 7 to 8, 8 to 7 and 11 to 12 and prints the shortest wait after which the reading stays within its budget. On the extracted core at ss_cold and at typical every step, 8 to 7 included, settles within 20 ns (8 to 7 at ss_cold: 14 uV after 20 ns and 24 uV after 30 ns against a 102 uV budget, from `signoff sim` of the codestep bench at commit 58446d8), so the tester's 30 ns wait leaves 10 ns of margin.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, the top level and the bench parts |
| `bench/` | ngspice decks of the benches |
| `vibtrim/` | trim search, the command benches (trimmed, averaging, code step), RF measurements, ngspice runner, centre study and the crossings' configuration |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `layout/` | Magic Tcl script of vibtrim_core and its picture script |
| `doc/` | design review, design failures, crossings and the layout picture |
