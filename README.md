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

Figures from `signoff run signoff/etsm.toml` on this commit's netlists (schematic, with
estimated wire loads, no layout yet). "Worst" is the worst corner of tt, ss_cold, ss_hot,
ff_cold and ff_hot unless the row names one corner.

| row | figure | limit | worst | at | status |
|---|---|---|---|---|---|
| function_typical | RMS tracking error, 10 MHz envelope | at most 60 mV | none | tt | not measured: the whole-modulator transient stops |
| track_error | RMS tracking error, 10 MHz envelope | at most 60 mV | none | all | not measured |
| opamp_current | op-amp RMS current over load RMS current | at most 35% | none | all | not measured |
| efficiency | load power over 3.3 V supply power | at least 50% | none | all | not measured |
| loop_ugb | loop unity-gain frequency, worst of nine points | at least 60 MHz | 50.2 MHz (65.6 at tt) | ss_hot | missed at ss_hot and ss_cold |
| loop_pm | loop phase margin, worst of nine points | at least 50 deg | 43.8 deg (53.0 at tt) | ff_cold | missed at ff_cold and ff_hot |
| bias_startup | bias within 5% after enable or ramp | at most 200 ns | 47.7 ns | ss_hot | met |
| wake_time | enable to OUT within 20 mV of 1.6 V | at most 1000 ns | none | all | not measured |
| pd_current | power-down current, CLK stopped | at most 2 uA | 0.47 uA | ff_hot | met |
| quiescent_power | enabled, 1.6 V target, no load | at most 30 mW | none | tt | not measured |
| replica_match | replica ratio error at the thresholds, 20 mismatch samples | at most 15% | 6.6% | tt | met |
| model_agreement | model against transistors | at most 20% | none | | model not built yet |
| seq rows | sequencer bench, reset test, flow | | none | | not built yet |

Every row that is not met stands in signoff/pending with its reason.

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

The project needs these tools on the path: `signoff` (the sign-off command), ngspice,
Yosys, tclsh with tcllib, GNU make and patch, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the Debian packages that are missing.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer onto the sg13g2 standard cells and writes its SPICE netlist |
| `make sim` | runs the whole modulator at tt on the 10 MHz envelope and prints its figures |
| `make test` | runs the unit tests, then `signoff run signoff/etsm.toml` whole |
| `make cases` | writes the envelope targets in tests/cases again |

`signoff run` ends in one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every check that failed is on the list of open items, signoff/pending, which CI
prints first.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level etsm.spice |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench, and the board around the modulator |
| scripts/ | Tcl: synthesis, netlist conversion, envelope generator |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design notes |
