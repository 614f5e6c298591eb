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

RESULTS_TABLE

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
