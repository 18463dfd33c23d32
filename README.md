# saplock

saplock is an injection-locked clock multiplier IP for the clock generator of a
system on chip. It multiplies a 250 MHz reference by an integer ratio of 12 to
18 into a 3.0 to 4.5 GHz clock. It is designed pre-layout on the ASAP7
low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V ±5% from -40 to
125 °C.

A four-stage pseudo-differential ring with a 7-bit band bank and an 8-bit fine
bank of switched capacitors is realigned on every reference edge. A
delay-and-NAND pulser turns the edge into a short pulse that shorts stage 1's
outputs through an NMOS switch. A TSPC divider and phase-frequency detector
decide once a reference cycle whether the ring runs slow or fast, and a
tracking integrator in SystemVerilog moves the fine code so that the
free-running frequency stays on target. The ring is stopped by a stop device,
armed, and released by the first pulse, with the divider and detector
restarted on the same edge. Every start, wake and calibration window therefore
begins with the ring's edge at the injected edge.

## 1. Block diagram

```
 ref -> refbuf -> pulser ------ pulse (gated by inj_en) ------> inj_switch across stage 1
                   |  |-------- rel (ungated) ---------------> ring_stop (armed by ring_en)
                   |  '-------- refd (mid-width tap, replica) --.
                   |                                            v
    bias -> vbp -> ring: 4 stages, band bank 7 b, fine bank 8 b   detector (TSPC PFD) -> lead
                     | tap_p                      | tap_n         ^                        |
                     v                            v               |                        v
                   divider /N (TSPC) -- div ------+--->-----------'     logic: tracking integrator
                                                  outbuf -> clk_out (10 fF)       |  fine code
                                                                                  v
                                                                   kit inverters -> fine bank
```

## 2. Results

The figures below are schematic (transistor) results from ngspice with the
stated wire loads. No figure comes from a layout, and the model figures do not
exist yet. The block figures come from `signoff sim signoff/saplock.toml blocks`
at each corner, run on the design as it stood before the replica slew
capacitor was added to the pulser; that change moves only the refd delay. The
lock figures come from the lock bench of a whole `signoff run` through
`.ci/run` on a clean clone of commit e8d1328. At fast the lock run stopped at
its tracking check, so it gave no figures there, and those rows stand on the
pending list.

| Row (specification) | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, last band (GHz) | at most 3.0 | 1.59 | 0.90 | 2.83 | blocks bench, ring tuning |
| Highest frequency, first band (GHz) | at least 4.5 | 6.58 | 4.81 | 8.49 | blocks bench, ring tuning |
| Band overlap (%) | at least 0.5 | 0.78 | 0.83 | 0.68 | blocks bench, ring tuning |
| Lock, phase error over the last 10 cycles (ps) | at most 10 | 2.6 | 2.5 | not measured | lock bench, N = 18 |
| Start of the lock run (ps) | at least 40 | 61.9 | 9.7 (missed) | not measured | lock bench |
| Residual free-running error (%) | at most 0.1 | 0.084 | 0.003 | not measured | lock bench, ring bench at the final codes |
| Reference spur (dBc) | at most -30 | -46.3 | -44.3 | not measured | lock bench, N = 18 |
| Power at 4 GHz (mW) | at most 10 | 3.6 | | | lock bench, N = 16 |
| Relock, cold start, tracking bandwidth, jitter | | open | open | open | model not built |

Other block figures, from the same runs, are given below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band step, largest (%) | 2.05 | 2.73 | 1.36 |
| Fine LSB, largest (%) | 0.020 | 0.027 | 0.013 |
| Fine step, smallest over mean step | 0.92 | 0.88 | 0.95 |
| Injection strength beta | 0.32 | 0.34 | 0.26 |
| Hold range from the smaller correction peak, N = 18 (%) | 0.100 | 0.103 | 0.079 |
| Release delay, rel centre to first tap_p rise (ps) | 19.6 | 35.3 | 15.5 |
| Pulse width (ps) | 37.8 | 37.9 | 37.0 |
| Ring power near 4 GHz (mW) | 3.47 | 2.02 | 6.05 |
| Divider count errors, N = 12 to 18 | 0 | 0 | 0 |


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
| `python3 -m pip install -r requirements.txt && make lock` | The closed loop at the typical corner, ratio 18, all blocks as transistors, printing its figures |
| `bash .ci/run` | Installs what it uses, then runs the test command `make test`: the unit tests, then `signoff run` on each configuration in signoff/ |

`make lock CORNER=slow RATIO=16` runs another corner or ratio. A ratio
outside 12 to 18, or a corner that the specification does not name, is
refused with a message.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and the parents ring and saplock |
| rtl/ | SystemVerilog logic |
| saplock/ | The bench script (blocks and lock benches), measurements, co-simulation |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests; tests/cases holds inputs written here |
| doc/ | Datasheet, design review findings, design failure notes |
