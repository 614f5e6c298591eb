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

The datasheet, doc/datasheet.md, has the pins, the operating conditions, these results and
the main curves. Figures from `.ci/run` on a clean clone at commit aa2e5fb, whose netlists,
benches and model this commit keeps (`signoff run signoff/etsm.toml` and `signoff run
signoff/opamp.toml`). The op-amp is the extracted layout in every bench. The other blocks
are schematics with estimated wire loads. The sequencer runs event-driven in the
whole-modulator benches (track, wake, pd, quiescent, and the model bench's track run) and
as transistors in the logic bench. The model's rows come from the real-number model with
its parameters from block benches at the same corner. The model's comparator bench changed
after that run, so model_agreement, track_error_20mhz and model_opamp_current are from
`signoff sim signoff/etsm.toml model` and `modelrun` at the five corners at commit 21519b7. The seq rows come from Icarus and
the flow rows from the stock OpenROAD flow. "Worst" is the worst of tt, ss_cold, ss_hot, ff_cold and
ff_hot unless the row names one corner.

| row | figure | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| function_typical | RMS tracking error, 10 MHz envelope | at most 60 mV | 34.9 mV | | tt | met |
| track_error | RMS tracking error, 10 MHz envelope | at most 60 mV | 34.9 mV | 42.3 mV | ss_hot | met |
| opamp_current | op-amp RMS current over load RMS current | at most 35% | 18.1% | 25.8% | ss_hot | met |
| efficiency | load power over 3.3 V supply power | at least 50% | 65.3% | 59.8% | ff_hot | met |
| loop_ugb | loop unity-gain frequency, worst of nine points | at least 60 MHz | 62.3 MHz | 47.8 MHz | ss_hot | missed at ss_cold and ss_hot |
| loop_pm | loop phase margin, worst of nine points | at least 50 deg | 60.2 deg | 51.5 deg | ff_cold | met |
| bias_startup | bias within 5% after enable or ramp | at most 200 ns | 40.9 ns | 47.7 ns | ss_hot | met |
| wake_time | enable to OUT within 20 mV of 1.6 V | at most 1000 ns | 513 ns | 1496 ns | ff_cold | met at tt and ss_cold, missed at the other three |
| pd_current | power-down current, CLK stopped, settled with EN low since power-up, above 2 uA for microseconds after a wake | at most 2 uA | | 0.56 uA | ff_hot | met when settled |
| quiescent_power | enabled, 1.6 V target, no load | at most 30 mW | 28.0 mW | | tt | met |
| replica_match | replica ratio error at the thresholds, 20 mismatch samples | at most 15% | 8.0% | | tt | met |
| pd_out_peak (own) | OUT's peak in power-down, VDDL 1 us after VDD | at most 100 mV | 64 mV | 73 mV | ss_cold | met |
| logic_errors (own) | sequencer, shifters and VDDL detector on transistors | 0 | 0 | 0 | all | met |
| replica_corners (own) | replica ratio error without mismatch | at most 15% | 0.8% | 1.0% | ff_cold | met |
| opamp_offset (own) | op-amp offset at ENV, 20 mismatch samples | at most 0.8 mV one sigma | 0.72 mV | | tt | met |
| model_agreement | model against transistors, RMS tracking error over 1.5 to 2.5 us | at most 20% | 2.6% | 3.9% | ff_cold | met |
| track_error_20mhz (stretch) | RMS tracking error on the model, 20 MHz envelope | at most 100 mV | 66.6 mV | 84.4 mV | ss_hot | met |
| seq_bench | failed checks of the sequencer bench around the model | 0 | 0 | | tt | met |
| seq_reset | outputs unknown after EN falls with CLK stopped, Icarus | 0 | 0 | | tt | met |
| seq_setup_slack | routed sequencer, worst setup slack, slow and fast with 5% derate | at least 0 ns | | 21.39 ns | slow | met |
| seq_hold_slack | routed sequencer, worst hold slack, slow and fast with 5% derate | at least 0 ns | | 0.13 ns | fast | met |
| seq_route_violations | routed sequencer, detailed-route violations | 0 | 0 | | | met |
| model_opamp_current (own) | op-amp current share on the model | at most 35% | 17.5% | 24.8% | ss_hot | met |

The power-down figure is the settled current with EN low since power-up. After a wake the
current stays above 2 uA for the first microseconds after EN falls and decays to this
figure over tens of microseconds, because the op-amp's reference branches and tail have no
power-down clamp.

The op-amp alone (signoff/opamp.toml), with its divider, feed-forward, PA load and inductor,
its bias current from the bench and ISENSE held at OUT:

| row | figure | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| drc | kit KLayout decks | no error | | 0 | | met |
| lvs | layout against cells/opamp.spice | match | | match | | met |
| area | op-amp cell | | | 258,540 um2 | | |
| loop_ugb | loop unity-gain frequency, worst of nine points | at least 60 MHz | 63.8 MHz | 48.6 MHz | ss_hot | missed at ss_hot |
| loop_pm | loop phase margin, worst of nine points | at least 50 deg | 59.8 deg | 51.9 deg | ff_cold | met |
| mirror_over_out (fault) | mirror net run over the output bus | caught | | 49.4 deg | ff_cold | caught by loop_pm |

Outside CI, `make crossed` ran each block's bench at eight crossed corners (schematic), and
`make wake-mismatch` ran the wake bench at tt over 10 mismatch samples with the extracted
op-amp, where 8 of 10 wake in 512 to 536 ns and 2 leave the band on the switching
spikes. Their tables are in doc/notes.rst.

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
make and patch, Magic (the op-amp layout), KLayout (`make plot` and `make flow`), OpenROAD
with its flow scripts under `$FLOW_HOME` (`make flow`), and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the Debian packages that are missing.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer onto the sg13g2 standard cells, writes its SPICE netlist and compiles its Icarus image |
| `make flow` | places and routes the sequencer with the kit's stock OpenROAD flow in build/flow, times it at the slow and fast corners with a 5% derate and prints its worst slacks and route violations |
| `make sim` | runs the whole modulator at tt on the 10 MHz envelope and prints its figures |
| `make seq-bench` | synthesises the sequencer again and runs, in Icarus, its self-checking bench (with the model on the RTL, alone on the netlist) and its reset test (RTL and netlist), as the sign-off's seq bench does, in about a minute (build/seq_bench) |
| `make wake-mismatch` | runs the wake bench at tt over 10 mismatch samples, two at a time (WAKE_JOBS), and writes their table to build/wake_mismatch.txt (outside CI) |
| `make layout` | draws the op-amp in Magic (build/layout/opamp.gds), extracts it and merges its fingers |
| `make plot` | redraws doc/opamp_layout.png from the built layout with KLayout |
| `make test` | builds the layout, runs the unit tests, then `signoff run signoff/etsm.toml` and `signoff run signoff/opamp.toml` whole |
| `make cases` | writes the envelope targets in tests/cases again |
| `make datasheet` | runs the benches behind the datasheet, doc/datasheet.md, at their corners (two or more at a time with `make -j 2`) and redraws its plots in doc/ with gnuplot, which it installs when missing (outside CI) |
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
| model/ | the real-number model of the modulator in SystemVerilog, and its tracking bench |
| flow/ | the sequencer's run through the kit's stock OpenROAD flow, in Tcl |
| benches/ | ngspice decks, one a bench, the board around the modulator, and the sequencer's SystemVerilog testbenches |
| scripts/ | Tcl: synthesis, netlist conversion, envelope generator, finger merging of the extracted op-amp, the model's parameter fits and bench, the sequencer bench, the datasheet plots, and the tables of the crossed-corner and mismatch runs |
| signoff/ | the configurations (etsm.toml for the modulator, opamp.toml for the drawn op-amp), the locked limits and the open items |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design notes |
