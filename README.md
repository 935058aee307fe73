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

All figures below come from the schematic (SPICE netlists with estimated wire loads and MIM bottom plates; no layout has been extracted yet). They were produced by `signoff run signoff/vibtrim.toml` on the circuits and benches of commit 0a148ee, and are copied from that run's `spec/table.md`. Every corner is included, and the mismatch rows use 8 fixed seeds at typical.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient gain, half source EMF to mixer input, code 8, typical | at least 12 | 20.116 | dB | tt | 20.116 | 20.116 | met on the schematic |
| Transient gain, half source EMF to mixer input, code 8 | at least 12 | 18.582 | dB | ff_hot | 18.582 | 21.07 | met on the schematic |
| Voltage gain, half source EMF to mixer input, 2.44 GHz, after trim | at least 12 | 18.578 | dB | ff_hot | 18.578 | 21.518 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source, after trim | at most 5 | 4.7564 | dB | ss_hot | 3.2629 | 4.7564 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -8 | -8.6717 | dB | ss_hot | -9.2395 | -8.6717 | met on the schematic |
| Least mu factor from 10 MHz to 20 GHz, 50 ohm at both ports, after trim (mu > 1; 1.001 is the least printed value above 1) | at least 1.001 | 1.0913 |  | ss_hot | 1.0913 | 1.1263 | met on the schematic |
| Trim code against the code of maximum gain at 2.44 GHz | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Codes left between the trim code and either end of the bank | at least 2 | 3 | codes | ff_cold | 3 | 7 | met on the schematic |
| Supply power, idle, from a transient | at most 13 | 6.6178 | mW | tt | 6.6178 | 6.6178 | met on the schematic |
| Detector output within 1% of its final step after a -30 dBm tone starts | at most 30 | 24.993 | ns | ss_hot | 17.088 | 24.993 | met on the schematic |
| Trim code against the code of maximum gain, mismatch samples | at most 1 | 1 | LSB | tt sample 1 | 0 | 1 | met on the schematic |
| Noise figure after trim, mismatch samples | at most 5 | 4.1746 | dB | tt sample 6 | 4.0274 | 4.1746 | met on the schematic |
| Input IP3, two tones at 2.44 GHz, on the model | at least -15 |  | dBm |  |  |  | not measured |
| Model gain at 2.44 GHz against the transistors, same corner | at most 1 |  | dB |  |  |  | not measured |
| Worst S11 from 2.40 to 2.48 GHz at code 8, before trim | at most -8 | -6.2295 | dB | ff_hot | -17.304 | -6.2295 | missed on the schematic (stretch) |
| Voltage gain at 2.44 GHz at code 8, before trim | at least 12 | 18.447 | dB | ff_hot | 18.447 | 21.231 | met on the schematic (stretch) |
| Noise figure after trim, typical | at most 3.5 | 4.0712 | dB | tt | 4.0712 | 4.0712 | missed on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, after trim | at most -12 | -8.6717 | dB | ss_hot | -9.2395 | -8.6717 | missed on the schematic (stretch) |

The behavioural model, its two rows and the core's layout are not built yet. They stand in `signoff/pending`, which `make check` prints.

## Commands

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with the packages in `requirements.txt`, and `signoff`.

```
make check                              # build, pytest, signoff run on every configuration, open items
make sim BENCH=trimmed CORNER=ss_hot    # one bench at one corner while you design
```

`make centre` prints the first-order centre study of the input loop, and `make codes` runs the AC sweep of all 16 codes at typical. `make bank-unit` prints the capacitance and loss steps of one full and one half bank unit at 2.44 GHz and typical.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow. `signoff run signoff/vibtrim.toml` simulates every bench at the five corners of the specification and at 8 mismatch seeds, and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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

The coils that the benches use are Lg = 23.6 nH, Ls = 0.05 nH and Ld = 3 nH, each with a series loss for Q 8 at 2.44 GHz.

## Trim procedure

The tester trims each part once, at 27 C and 1.8 V. For each code from 15 down to 0 it sets the code on B3 to B0, then starts a -30 dBm tone at 2.44 GHz and reads DETP - DETN 30 ns after the tone starts, averaged over a whole number of RF periods. If the code changes while the tone is on, wait at least 30 ns before the next reading, because a bit that turns off kicks the gate (`make codestep` settles within 20 ns at typical and 30 ns at ss_cold). The procedure keeps the first maximum, so equal readings go to the higher code, which has the better S11. It refuses a sweep that is not 16 finite readings, a sweep whose span is under 2 mV, a maximum at code 0 or 15, and a curve with more than one peak. The code is held on the trim pins by the system.

The procedure is `vibtrim/trim.py`, and `vibtrim/trimmed.py` runs it in simulation. Note that ngspice's devices are silent in a transient, so the simulated readings carry no noise. `make averaging` estimates the reading noise on silicon from .noise (schematic, typical, run outside CI on commit 0a148ee). The detector's own flicker noise dominates it: the reading's error is 118 uV rms with a 1 us average and 69 uV rms with a 10 us average, against a budget of 73 uV (0.003 dB of gain on a 105 mV reading) that 3 sigma must fit. Longer averages gain little (61 uV rms after 1 ms), because the input devices' flicker noise sets a floor, so no minimum averaging time can be given yet and the search's reading noise is open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, the top level and the bench parts |
| `bench/` | ngspice decks of the benches |
| `vibtrim/` | centre study, trim search, RF measurements, ngspice runner and the trimmed bench |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | design review table and design failures |
