# saplock

saplock is an injection-locked clock multiplier IP for the clock generator of a
system on chip. It multiplies a 250 MHz reference by an integer ratio of 12 to
18 into a 3.0 to 4.5 GHz clock. It is designed pre-layout on the ASAP7
low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5% from -40 to
125 °C, with every transistor at the kit's 20 nm gate length.

A four-stage pseudo-differential ring with a 7-bit band bank and an 8-bit fine
bank of switched capacitors is realigned on every reference edge. A
delay-and-NAND pulser turns the edge into a short pulse that shorts stage 1's
outputs through an NMOS switch. A correction sensor on stage 1 integrates the
ring's differential voltage over that same pulse and decides whether the ring's
edge came before or after the point where the pulse moves it by nothing; a
tracking integrator in SystemVerilog moves the fine code on that decision, so
the free-running frequency stays on target and the loop's equilibrium rests on
no matched delays. A TSPC divider and phase-frequency detector give the
frequency sign for calibration windows with injection off. The ring is stopped
by a stop device, armed, and released by the first reference edge, with the
divider and detector restarted on the same edge, so every start, wake and
calibration window begins with the ring's edge on the injection's neutral
point.

## 1. Block diagram

```
 ref -> refbuf -> pulser ------ pulse (gated by inj_en) -------> inj_switch across stage 1
                   |  |-------- rel (ungated, one gate after ref) -> ring_stop (armed by ring_en)
                   |  '-------- refd (mid-width tap, replica) --.
                   |                                             v
    bias -> vbp -> ring: 4 stages, band bank 7 b, fine bank 8 b    detector (TSPC PFD) -> lead
                     | tap_p          | tap_n        ^                  (calibration windows)
                     |                |              |
                     +--> corr_sense <+--- pulse     |
                     |        | late                 |
                     v        v                      |
                   divider /N (TSPC, keepers) - div -'
                                      logic: tracking integrator <- late
                     tap_n -> outbuf -> clk_out (10 fF)       | fine code
                                                              v
                                               kit inverters -> fine bank
```

## 2. Results

The figures below come from one whole sign-off run, `.ci/run` on a clean clone
of commit 305d3a6, whose spec check ended open, with every miss on the pending
list. They are schematic (transistor) figures from ngspice with the stated wire
loads, except the settling-run rows, which come from the lock bench's
behavioural settling run fitted to the transistor benches at the same corner.
No figure comes from a layout, and the model rows have no figure yet.

| Row (specification) | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, last band (GHz) | at most 3.0 | 1.69 | 1.01 | 2.81 | blocks bench, tuning sweep |
| Highest frequency, first band (GHz) | at least 4.5 | 6.94 | 5.04 | 8.95 | blocks bench, tuning sweep |
| Band overlap (%) | at least 0.5 | 1.20 | 1.32 | 1.03 | blocks bench, tuning sweep |
| Start of the lock run (ps) | at least 40 | 44.9 | 43.4 | 44.3 | lock bench, settling run |
| Lock, phase error over the last 10 cycles (ps) | at most 10 | 1.7 | 2.0 | 1.7 | lock bench, ten cycles on transistors |
| Residual free-running error (%) | at most 0.1 | 0.014 | 0.017 | 0.017 | lock bench, tuning bench at the dither's worse code |
| Reference spur at N = 18 (dBc) | at most -30 | -62.7 | -48.1 | -48.4 | lock bench, ten cycles on transistors |
| Power at 4 GHz (mW) | at most 10 | 3.44 | | | lock bench, N = 16 on transistors |
| Mismatch residual, worst of 16 seeds (%) | at most 0.1 | 0.0450 | | | mismatch bench |
| Relock, cold start, tracking bandwidth, jitter, model agreement | | open | open | open | model not built |

Other figures from the same run are given below.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Turns of the fine code after its approach | 5 | 6 | 6 | lock bench, settling run |
| Equilibrium error at the dither centre (%) | -0.009 | +0.003 | -0.012 | lock bench, tuning bench |
| Smaller-side hold range, N = 18 (%) | 0.099 | 0.099 | 0.094 | blocks and lock benches, injection sweep |
| Sensor zero less neutral point (ps) | -1.30 | +0.01 | -1.48 | blocks and lock benches, injection sweep |
| Released edge against the neutral point (ps) | -2.82 | -2.76 | -1.97 | blocks bench, release run |
| Injection strength beta | 0.337 | 0.338 | 0.310 | blocks bench, injection sweep |
| Pulse width (ps) | 39.4 | 40.4 | 37.8 | blocks bench, pulser under its loop load |
| Divider count errors, N = 12 to 18 (after a 1 µs pause at slow) | 0 | 0 (0) | 0 | lock bench, divider bench |
| Ring power near 4 GHz (mW) | 3.32 | 2.10 | 5.25 | blocks bench, release run |
| CPU seconds, blocks bench | 424 | 407 | 521 | |
| CPU seconds, lock bench | 2200 | 1735 | 2075 | |

The mismatch bench took 1670 CPU seconds for its 16 seeds, and the band_weight
fault's rerun of the blocks bench 499, 479 and 634 at typical, slow and fast
(it caught the fault: overlap fell to -1.04, -1.17 and -0.84%). The benches of
the whole sign-off run took 10645 CPU seconds, 177 CPU minutes (`make cost`),
and the unit tests 54 s; the run took 52 minutes on 8 cores. The datasheet (doc/datasheet.rst)
gives the rest, and the design review findings (doc/design_review.rst) the
cases behind the design's changes.

## 3. Running it

The project needs these tools on the PATH: ngspice 45 (with its Icarus
bridge), Icarus Verilog, Yosys, Python 3.11 with the packages in
requirements.txt, and `signoff`, the sign-off command installed on this
machine. `signoff run` judges every row of the specification, and only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is
on the pending list, signoff/pending, which CI prints.

Two commands set up and run a fresh machine:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lock` | The closed loop at the typical corner, ratio 18: the settling run (the logic around the phase-domain model), the tuning bench at its dither codes, 23 cycles on transistors started in lock with a 30 ps reference step compared with the model, the divider at every ratio, the fine steps, and power at 4 GHz, printing its figures |
| `bash .ci/run` | Installs what it uses, then runs the test command `make test`: the unit tests, then `signoff run` on each configuration in signoff/, then the CPU seconds of every bench |

Other make targets are given below.

| Target | What it does |
|---|---|
| `make lock CORNER=slow RATIO=16` | The lock bench at another corner or ratio; a ratio outside 12 to 18 or an unknown corner is refused |
| `make blocks CORNER=fast` | The block benches at one corner |
| `make mismatch` | The mismatch bench, 16 fixed seeds at typical |
| `make lock-seed SEED=m04` | The lock bench on the cells of one mismatch seed |
| `make settle CORNER=slow BAND=3 PRESET=167` | The settling run alone (the logic around the model at the committed fit of that corner), from kept codes BAND and PRESET |
| `make logic` | The logic bench: the reset test of the whole logic in Icarus and its self-checking cases around the model at typical |
| `make rtl-sim`, `make rtl-reset`, `make rtl-synth` | The directed logic benches, the reset test alone, and Yosys synthesis (fails on a latch) |
| `make cost` | The CPU and wall seconds of each bench of the last sign-off run and of the planted faults' reruns, and their sum |

Every bench is a plain ngspice deck under bench/. A run leaves a folder per
deck run under build/runs/CORNER/ (or the sign-off folder), holding
corner.spice and stimulus.spice next to the results, so the same run can be
repeated by hand there with `ngspice -b $ROOT/bench/DECK.sp`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the parents ring and saplock |
| bench/ | Plain ngspice decks, one a bench |
| rtl/ | SystemVerilog logic |
| saplock/ | The bench scripts (blocks, lock, mismatch and logic benches), measurements, co-simulation, the phase-domain model (model.py), the jitter estimate (jitter.py), the cocotb logic bench (logicbench.py, logic_cases.py) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests; tests/cases holds inputs written here (among them the model parameters that the logic bench reads, copied from blocks bench runs), tests/rtl the logic's testbenches, tests/faults the planted faults |
| doc/ | Datasheet, design review findings, design failure notes |
