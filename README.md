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
frequency sign for calibration windows with injection off, and a window flag
that tells lock from a beat or a slip. The SystemVerilog logic holds the
start-up sequencer with band and fine search, the tracking integrator, the
lock detector and the code registers that keep the codes through standby. A
phase-domain model in Python, fitted to the transistor benches at each corner,
gives cold start, relock, tracking bandwidth and an estimate of random
jitter. The ring is stopped
by a stop device, armed, and released by the first reference edge, with the
divider and detector restarted on the same edge, so every start, wake and
calibration window begins with the ring's edge on the injection's neutral
point.

## 1. Block diagram

```
 ref -> refbuf -> pulser ------ pulse (gated by inj_en) -------> inj_switch across stage 1
                   |  |-------- rel (ungated, two gates after refb) -> ring_stop (armed by ring_en)
                   |  '-------- refd (mid-width tap, replica) --.
                   |                                             v
    bias -> vbp -> ring: 4 stages, band bank 7 b, fine bank 8 b    detector (TSPC PFD) -> lead, outside
                     | tap_p          | tap_n        ^                  (calibration windows, lock detector)
                     |                |              |
                     +--> corr_sense <+--- pulse     |
                     |        | late                 |
                     v        v                      |
                   divider /N (TSPC, keepers) - div -'
                      logic: sequencer, integrator <- late, lock detector, registers
                     tap_n -> outbuf -> clk_out (10 fF)       | fine code
                                                              v
                                               kit inverters -> fine bank
```

## 2. Results

The figures below come from the release sign-off run of commit ebf90fb,
`signoff run signoff/saplock.toml --release`, run whole on a clean clone with
its four planted faults. Its last line was SIGNOFF PASS: every row of the
specification was met at every corner and every fault was caught. That
verdict covers the rows and faults that `signoff` judges. The project's own
open parts (section 2.2 and signoff/pending) stay open. The figures are the
same as those of the earlier single-bench runs of 1dc1744, afa780f and 4a170dd
on the same circuits, within the last digit. They are schematic (transistor)
figures from ngspice with the wire loads of the floorplan sketch (section
2.1), except the rows marked model, which come from the phase-domain model
fitted in the same run to the transistor benches at the same corner (cold
start and relock run the logic itself around it), the settling-run rows of
the lock bench, which close the logic around the same model, and the logic
and flow rows. No figure comes from an extracted layout.

| Row (specification) | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, last band (GHz) | at most 3.0 | 1.67 | 1.00 | 2.79 | blocks bench, tuning sweep |
| Highest frequency, first band (GHz) | at least 4.5 | 7.01 | 5.03 | 9.15 | blocks bench, tuning sweep |
| Band overlap (%) | at least 0.5 | 1.22 | 1.34 | 1.06 | blocks bench, tuning sweep |
| Band hop with learned distances, largest jump over half the smaller-side hold range (project row hop_size) | at most 1 | 0.35 | 0.47 | 0.46 | blocks bench, each table entry's two fastest hops (0.015, 0.023 and 0.017 %); every hop, `make hops`: 0.41, 0.43 and 0.31 |
| Relock from standby, codes kept, worst over N, wake phase and a standby drift of up to 1.5 hold ranges either way (cycles) | at most 40 | 26 | 31 | 29 | blocks bench, model around the logic |
| Cold start with band search (µs) | at most 5 | 2.25 | 2.25 | 3.08 | blocks bench, model around the logic |
| Tracking bandwidth (MHz) | at most 5 | 2.00 | 2.00 | 2.32 | blocks bench, model, step response |
| Integrated jitter, 10 kHz to 100 MHz, random estimate and tracking dither (ps rms) | at most 3 (stretch 2.5) | | 2.35 | | blocks bench, model estimate from ISF and .noise (random 0.41) and noiseless model (dither 2.32) |
| Start of the lock run (ps) | at least 40 | 44.1 | 42.9 | 44.0 | lock bench, settling run (model around the logic) |
| Lock, phase error over the last 10 cycles (ps) | at most 10 | 2.26 | 2.79 | 2.49 | lock bench, transistors |
| Residual free-running error (%) | at most 0.1 | 0.010 | 0.025 | 0.018 | lock bench, tuning bench at the dither's worse code |
| Reference spur at N = 18 (dBc) | at most -30 | -42.2 | -41.3 | -41.9 | lock bench, transistors |
| Power at 4 GHz (mW) | at most 10 | 3.62 | | | lock bench, N = 16 on transistors (ring 3.51, bias 0.066, output buffer 0.025, divider 0.015, the rest 0.008) |
| Model against transistors, 20 ps step against the reference grid (%) | at most 20 | 4.1 | 6.5 | 4.1 | lock bench, transistors and model |
| Mismatch residual, worst of 16 seeds (%) | at most 0.1 | 0.0619 | | | mismatch bench |
| Logic cases, failures, unknown outputs after reset | at least 6, 0, 0 | 32, 0, 0 | | | logic bench (Icarus, cocotb), 1 listed miss |
| Flow: violations after routing, worst setup and hold slack at slow and fast with a 5% derate (ns) | 0, at least 0, at least 0 | 0, 2.180, 0.018 | | | flow bench, the stock OpenROAD flow on the logic (3108 cells) |

The jitter row is integrated jitter: the random part is a model estimate
(the ring's impulse sensitivity and .noise at its bias points, and the gate
noise of the reference path, shaped by the injection's beta at each ratio and
read over every output edge), and the tracking dither is the noiseless
model's limit cycle. The row is the two in quadrature. The dither grew from
0.62 to 2.32 ps rms at slow once the model's sensor held its decision over
the band that the injection bench measures (4.9 to 6.9 ps at slow), which
makes the dither a slow cycle over 3 to 6 fine codes. The kit's model cards
carry no noise parameters, so flicker comes from the BSIM-CMG defaults. With
every device's flicker raised 10 and 100 times the random part at slow
became 0.53 and 1.06 ps (`make jitter-flicker`, before this release's
changes).

The logic recovers from a loss of lock at the kept band: on transistors at
typical and N = 18, a supply step of -1 mV and -3 mV loses lock
17.8 and 10.8 cycles after it and has the phase back within 10 ps of the
reference grid 172.8 and 165.8 cycles after it (`make supply-step`,
doc/supply_step.rst), against 20 and 11, and 174 and 165, in the model. The
relock row holds for a standby drift of 1.5 hold ranges, 0.71 to 0.81 mV of
supply or 0.8 to 1.6 °C. The four planted faults were caught in the release
run: a band cell of the wrong weight (band_overlap), the ring stop wired to
the wrong tap pair (relock), the lost flag left out of reset (logic_reset),
and the logic's constraints written with the output clock's 250 ps period
in place of the reference's 4000 ps (flow_setup). The
datasheet (doc/datasheet.rst) gives the rest, with the tuning curves, the
lock transient, the phase noise by source at slow, power by block and the
routed logic, and the design review findings (doc/design_review.rst) the cases
behind the design's changes.

### 2.1 Wire loads, doubled wires and crossings

Every net between blocks carries a wire capacitor from a floorplan sketch of
the IP (3 by 3 tiles of 12.9 um, the stages in the corners of the middle tile with their band banks beside them, wires at
0.19 fF/um, the largest of M2 to M4 in the flow's RC table for the kit), set
once in spice/wires.sp: 4.2 to 4.7 fF on the ring's nodes, 20.0 fF on each band
line and 4.2 to 9.8 fF on the other lines between blocks. Every bank sits at
its stage's output, and layout must keep the series resistance from a ring
node to its banks at or below 24 Ω and from a stage to the next at or below
95 Ω (`make bank-feed`, doc/bank_feed.rst, run before the band switches were
widened). Nets inside a block
keep the 0.15 fF of a local net. Holding the range with these loads, and with
every wire doubled, took wider starving devices, banks scaled by 1.10 and a
larger injection switch, sensor output stage and divider (datasheet section
4.9 and the notes under doc/failures/).

With every wire capacitor doubled (`make margins`, doc/margins.rst, at
877d292), the divider counts right at every ratio at slow, and typical and
fast met every row but hop_size. At slow the correction sensor's zero lay
8.5 to 15.8 ps later than the injection's neutral point, and relock (80
cycles), the lock run's start (39.3 ps) and the model's agreement (29.8 %)
missed there. That campaign ran before the band switches were widened and
the logic and model changed, and is not run again (pending wire_margins). At
the six crossings of the ranges (`make crossings`, doc/crossings.rst, at
4a170dd) the pulse width stays within 25 to 50 ps and every row is met,
hop_size included, with the model's agreement at 2.6 to 9.5 %. The sensor
decides within its 150 ps at every corner and crossing that `make
sense-decisions` runs (datasheet section 4.12, before this release's
changes).

### 2.2 Open parts

Every row of the specification is met, and signoff/pending lists no row of
`signoff run`. It keeps the project's own open parts, each with its best
figure: the doubled-wire margins at slow (wire_margins), the sensor's latch
clock after three recorded attempts (sense_clock), the sensor's mismatch
budget and spread, the refd replica's keeper, the model's detector in a
beat, the pulser and sensor in the settling run, the drift of a sweep's
first code, a recovery that keeps the output running (loss_recovery), the
first hop of a table entry after reset (hop_first) and the hold range of
about half a millivolt of supply (supply_hold).

## 3. Running it

The project needs these tools on the PATH: ngspice 45 (with its Icarus
bridge), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME (their ASAP7 platform), a Python in $PYTHON_EXE with the klayout
module, Python 3.11 with the packages in requirements.txt, and `signoff`, the
sign-off command installed on this machine. `signoff run` judges every row of the specification, and only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is
on the pending list, signoff/pending, which CI prints.

Two commands set up and run a fresh machine:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lock` | The closed loop at the typical corner, ratio 18: the model fitted from the lock bench's own block runs, the settling run (the logic around that model), the tuning bench at its dither codes, 18 cycles on transistors started in lock with a 20 ps reference step compared pulse by pulse with the model against the reference grid, the divider at every ratio, the fine steps, and power at 4 GHz, printing its figures |
| `bash .ci/run` | Installs what it uses, then runs the test command `make test`: the unit tests, then `signoff run` on each configuration in signoff/, then the CPU seconds of every bench |

Other make targets are given below.

| Target | What it does |
|---|---|
| `make lock CORNER=slow RATIO=16` | The lock bench at another corner or ratio; a ratio outside 12 to 18 or an unknown corner is refused |
| `make blocks CORNER=fast` | The block benches at one corner |
| `make mismatch` | The mismatch bench, 16 fixed seeds at typical |
| `make divider CORNER=slow_wire2` | The divider alone at one corner (any corner of bench/corners.toml too): the count at every ratio at N x 250 MHz, 4.5 GHz and the fastest band (5.2 GHz at slow, 6 GHz at fast), the decode's worst slack, and at slow the count across a clock pause |
| `make pulser CORNER=ss_cold`, `make pulse-widths` | The pulser bench at one corner, and its pulse width at the three sign-off corners, the three doubled-wire corners and the six crossings against the window of 25 to 50 ps |
| `make sense CORNER=slow`, `make sense-decisions` | The correction sensor bench at one corner (zero, gain, sign errors, hold band in both sweep orders, decision time against 150 ps), and its decision time at N = 12 and 18 at the twelve corners of the pulse-width window |
| `make bank-feed` | The largest series resistance from a ring node to its banks, and from a stage to the next, that keeps range_low, range_high and beta at typical, slow and fast (record in doc/bank_feed.rst) |
| `make hops CORNER=slow` | Every band hop of the logic at one corner on the ring bench (14 learning hops, then 254 hops at two codes each, about 1800 to 1900 CPU s), each judged with the distance that the neighbouring hop of its table entry needed, and the page doc/hops.rst; the blocks bench measures each entry's two fastest hops |
| `make margins LABEL="sign-off run of COMMIT"` | The blocks, lock and mismatch benches with every wire capacitor doubled (wire_scale 2) at typical, slow and fast, seven runs at once, then doc/margins.rst against the figures of the last sign-off run; `make margins-report` rewrites the page from the logs |
| `make crossings` | The blocks and lock benches at the six crossings of the specification's ranges (bench/corners.toml), twelve runs at once, then doc/crossings.rst; `make crossings-report` rewrites the page |
| `make supply-step` | Two runs of the whole IP on transistors at typical and N = 18 with the supply stepped by -1 and -3 mV in lock (about 290 reference cycles each, 33 to 36 CPU s a cycle), and the page doc/supply_step.rst with the cycles to lost, the recovery's search and the cycles back within 10 ps |
| `make lock-seed SEED=m01` | The lock bench on the cells of one mismatch seed |
| `make settle CORNER=slow BAND=3 PRESET=167` | The settling run alone (the logic around the model at the committed fit of that corner), from kept codes BAND and PRESET |
| `make agreement` | Steps of +20, -20, +40 and -40 ps at N = 18 and 12 at typical on transistors, each against the model fitted at that corner |
| `make jitter-flicker` | The random jitter at slow with every device's flicker raised 10 and 100 times |
| `make logic` | The logic bench: the reset test of the whole logic in Icarus and its self-checking cases around the model at typical (and at slow or fast where a case names it); `python3 -m saplock.logicbench --ring-step 0.5` steps the ring's period in lock around the model and prints the cycles to lost, back within 10 ps and locked again |
| `make rtl-sim`, `make rtl-reset`, `make rtl-synth` | The directed logic benches, the reset test alone, and Yosys synthesis (fails on a latch) |
| `make flow` | The logic through the kit's stock OpenROAD flow in build/flow (flow/config.mk and flow/constraint.sdc): synthesis at the slow corner, repair and timing at slow and fast with a 5% derate, routing, and the violations and the worst setup and hold slack read from the flow's own reports; it redraws doc/img/logic_layout.png. The flow's `make lvs` fails as installed, so the flow stops at its final report and no LVS is run |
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
| flow/ | The OpenROAD flow's design configuration and constraints for the logic, the script that runs it and reads its reports (run.py), and the layout picture's generator |
| saplock/ | The bench scripts (blocks, lock, mismatch and logic benches), measurements, co-simulation, the phase-domain model (model.py), the jitter estimate (jitter.py), the cocotb logic bench (logicbench.py, logic_cases.py) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests; tests/cases holds inputs written here (among them the model parameters that the logic bench reads, written by model.fit in a blocks bench run at each corner and copied unchanged), tests/rtl the logic's testbenches, tests/faults the planted faults |
| doc/ | Datasheet, design review findings, design failure notes |
