# kharailtracker

kharailtracker is an envelope-tracking supply modulator for the power amplifier of an
IHP SG13G2 Wi-Fi transmitter. It follows a 10 MHz envelope at OUT = 2 x ENV and is
built on 3.3 V sg13_hv MOS. A class-AB op-amp holds the output in closed loop and
carries the high band of the load current. A buck with an external 1 uH inductor
carries the low band. The buck is switched by a DC-coupled hysteresis comparator
that senses the op-amp's output current through a 1:100 replica of its output
devices, held at the voltage of OUT by a current conveyor, so the inductor current
follows the op-amp current directly. A zero-current detector parks the buck when
the load is removed. A self-starting beta-multiplier biases the analog blocks, and
a sequencer on the 1.2 V standard cells wakes bias, op-amp and buck in turn.

```
        1.2 V                   3.3 V analog                                    3.3 V power
 EN  ──►┌─────┐ en_bias  ┌──────────┐   ┌──────┐ ib    ┌──────────────────┐  OUT
 CLK ──►│ seq ├─────────►│ lvlshift ├──►│ bias ├──────►│ opamp, gain 2    ├──────┬────► PA
        │     │ en_amp   │    x3    ├─────────────────►│ folded cascode   │      │
        │     ├─────────►│          │      ENV ───────►│ class-AB, CS out │      │
        │     │ en_buck  │          │                  │ replica 1:100    │◄─┐   │
        └─────┘─────────►│          ├────────┐         └────────┬─────────┘  │   │
                         └──────────┘        │           ISENSE │  ripple    │   │
                                             │    ITHP ─►┌──────▼───────┐ feed-  │
                                             │    ITHN ─►│ hyscomp      │ forward│
                                             │           └──────┬───────┘    │   │
                                             │                  │ q          │   │
                                             │           ┌──────▼───────┐  ┌─┴───┴────────┐
                                             └──────────►│ deadtime,    │  │ L 1 uH       │
                                               en_buck   │ gatedrv x2,  │  │ 3.14 ohm     │
                                                         │ zcd          │  │ (off chip)   │
                                                         └──────┬───────┘  └───────▲──────┘
                                                         pg, ng │             SW   │
                                                         ┌──────▼───────┐          │
                                                         │ powerstage   ├──────────┘
                                                         └──────────────┘
```

## Results

The first table holds the figures of the last whole run of `signoff run signoff/etsm.toml`,
which was made on the schematic netlists with estimated wire loads, before the op-amp was
drawn. The op-amp is now drawn, and every whole-modulator bench simulates its extracted
layout in place of its schematic, but the whole run has not been repeated yet. The
sequencer runs event-driven in the whole-modulator benches (track, wake, pd, quiescent) and
as transistors in the logic bench. "Worst" is the worst of tt, ss_cold, ss_hot, ff_cold and
ff_hot unless the row names one corner.

| row | figure | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| function_typical | RMS tracking error, 10 MHz envelope | at most 60 mV | 40.4 mV | | tt | met |
| track_error | RMS tracking error, 10 MHz envelope | at most 60 mV | 40.4 mV | 51.1 mV | ss_hot | met |
| opamp_current | op-amp RMS current over load RMS current | at most 35% | 17.9% | 25.5% | ss_hot | met |
| efficiency | load power over 3.3 V supply power | at least 50% | 64.9% | 59.2% | ff_hot | met |
| loop_ugb | loop unity-gain frequency, worst of nine points | at least 60 MHz | 58.7 MHz | 45.0 MHz | ss_hot | missed at tt, ss_cold and ss_hot |
| loop_pm | loop phase margin, worst of nine points | at least 50 deg | 60.8 deg | 51.7 deg | ff_cold | met |
| bias_startup | bias within 5% after enable or ramp | at most 200 ns | 40.9 ns | 47.7 ns | ss_hot | met |
| wake_time | enable to OUT within 20 mV of 1.6 V | at most 1000 ns | 510 ns | 1498 ns | ff_cold | met at tt, missed at the other four |
| pd_current | power-down current, CLK stopped | at most 2 uA | | 0.59 uA | ff_hot | met |
| quiescent_power | enabled, 1.6 V target, no load | at most 30 mW | 29.75 mW | | tt | met |
| replica_match | replica ratio error at the thresholds, 20 mismatch samples | at most 15% | 6.1% | | tt | met |
| pd_out_peak (own) | OUT's peak in power-down, VDDL 1 us after VDD | at most 100 mV | 64 mV | 72 mV | ss_cold | met |
| logic_errors (own) | sequencer, shifters and VDDL detector on transistors | 0 | 0 | 0 | all | met |
| replica_corners (own) | replica ratio error without mismatch | at most 15% | 0.8% | 1.0% | ff_cold | met |
| opamp_offset (own) | op-amp offset at ENV, 20 mismatch samples | at most 0.8 mV one sigma | 1.04 mV | | tt | missed |
| model_agreement | model against transistors | at most 20% | | | | model not built yet |
| seq rows | sequencer bench, reset test, flow | | | | | not built yet |

The track bench also prints the lag and offset of a least-squares fit of OUT to its target
and the RMS residual once they are removed: 2.43 ns and 5.6 mV at tt, 3.05 ns and 10.6 mV
at ss_hot. The wake bench prints the buck's release against OUT. The op-amp holds OUT at its
target 75 to 111 ns before the buck is released at every corner. Outside tt the wake row
fails on ripple. OUT's ripple runs from 1.569 to 1.609 V at ss_cold, so it leaves the
20 mV band on every switching cycle.

The second table comes from the extracted layout of the op-amp. The op-amp rows are the
run of `signoff run signoff/opamp.toml` on this commit, the op-amp alone with its divider,
feed-forward, PA load and inductor (doc/notes.rst, Op-amp layout). The whole-modulator rows
are single `signoff sim signoff/etsm.toml BENCH --corner tt` runs with the extracted op-amp
in the modulator.

| row | figure | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| drc | kit KLayout decks, op-amp cell | no error | | 0 | | met |
| lvs | op-amp layout against cells/opamp.spice | match | | match | | met |
| area_um2 | op-amp cell | | | 258,540 um2 | | |
| wiring_fF | extracted wiring capacitance | | | 8,133 fF | | |
| loop_ugb (op-amp alone) | loop unity-gain frequency, worst of nine points | at least 60 MHz | 67.4 MHz | 51.1 MHz | ss_hot | missed at ss_hot |
| loop_pm (op-amp alone) | loop phase margin, worst of nine points | at least 50 deg | 54.0 deg | 46.9 deg | ff_cold | missed at ss_cold and ff_cold |
| loop_ugb (modulator) | stab bench | at least 60 MHz | 65.6 MHz | | tt | met at tt |
| loop_pm (modulator) | stab bench | at least 50 deg | 55.2 deg | | tt | met at tt |
| track_error (modulator) | RMS tracking error, 10 MHz envelope | at most 60 mV | 34.8 mV | | tt | met at tt |
| opamp_current (modulator) | op-amp RMS current over load RMS current | at most 35% | 17.5% | | tt | met at tt |
| efficiency (modulator) | load power over 3.3 V supply power | at least 50% | 65.4% | | tt | met at tt |
| wake_time (modulator) | wake bench | at most 1000 ns | 513 ns | | tt | met at tt |
| opamp_offset (own) | offset at ENV, one sigma of 20 samples | at most 0.8 mV | 0.735 mV | | tt | met |

Every row that is not met stands in signoff/pending with its reason, and so does every part
of the specification that is not built yet.

## Pins

| pin | domain | description |
|---|---|---|
| VDD, VSS | 3.3 V | bias, op-amp, comparator, detector, level shifters; VSS is also the logic ground |
| PVDD, PVSS | 3.3 V | gate drivers and power stage; joined to VDD and VSS on the board |
| VDDL | 1.2 V | sequencer |
| EN | 1.2 V in | enable, high is on, asynchronous to CLK; low clears the sequencer at once |
| CLK | 1.2 V in | 40 MHz reference clock, needed for wake-up only |
| ENV | analog in | target at half scale, 0.25 to 1.25 V |
| ITHP, ITHN | analog in | sourcing and sinking hysteresis thresholds, about 15 uA each from VDD through an external resistor (160 kohm); x1000 at OUT; open in power-down |
| OUT | analog out | PA supply, op-amp output and feedback sense |
| SW | analog out | switching node, to the external inductor |

## Using it

The project needs these tools on the path: `signoff` (the sign-off command), ngspice with
its Icarus co-simulation (d_cosim, ivlng), Icarus Verilog, Yosys, tclsh with tcllib, GNU
make and patch, Magic (the op-amp layout), KLayout (`make plot` only), and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the Debian packages that are missing.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer onto the sg13g2 standard cells, writes its SPICE netlist and compiles its Icarus image |
| `make sim` | runs the whole modulator at tt on the 10 MHz envelope and prints its figures |
| `make wake-mismatch` | runs the wake bench at tt over 10 mismatch samples, two at a time (WAKE_JOBS), and writes their table to build/wake_mismatch.txt (outside CI) |
| `make layout` | draws the op-amp in Magic (build/layout/opamp.gds), extracts it and merges its fingers |
| `make plot` | redraws doc/opamp_layout.png from the built layout with KLayout |
| `make test` | builds the layout, runs the unit tests, then `signoff run signoff/etsm.toml` and `signoff run signoff/opamp.toml` whole |
| `make cases` | writes the envelope targets in tests/cases again |
| `make crossed` | runs each block's shortest bench at the crossed corners of benches/crossed.toml, outside CI, and writes build/crossed/table.txt |

`signoff run` ends in one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every check that failed is on the list of open items, signoff/pending, which CI
prints first.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level etsm.spice |
| layout/ | the op-amp's layout script in Magic Tcl, and the plot script, a KLayout macro in Python because KLayout runs no Tcl and Magic plots nothing without a display |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench, and the board around the modulator |
| scripts/ | Tcl: synthesis, netlist conversion, envelope generator, finger merging of the extracted op-amp, and the tables of the crossed-corner and mismatch runs |
| signoff/ | the configurations (etsm.toml for the modulator, opamp.toml for the drawn op-amp), the locked limits and the open items |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design notes |
