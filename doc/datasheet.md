# kharailtracker datasheet

kharailtracker is an envelope-tracking supply modulator for the power amplifier (PA) of an
IHP SG13G2 Wi-Fi transmitter. It drives the PA's supply OUT at twice the envelope target ENV
and follows a 10 MHz envelope. The analog and power blocks are built on 3.3 V sg13_hv MOS
devices, and the sequencer on the 1.2 V sg13g2 standard cells.

Two paths share the load current. A class-AB op-amp with a gain of two holds OUT in closed
loop and carries the high band of the current. A buck converter with an external 1 uH
inductor carries the low band, which is most of the power. A hysteresis comparator senses
the op-amp's output current through a 1:100 replica of its output devices, and a current
conveyor holds the replica at the voltage of OUT. When the op-amp sources more than 1000
times ITHP the comparator turns the PMOS switch on, and when it sinks more than 1000 times
ITHN it turns the NMOS switch on, so the inductor current follows the op-amp current. A
feed-forward from SW into the op-amp's feedback node cancels part of the switching ripple
at OUT.

A zero-current detector turns the NMOS switch off when the inductor current reaches zero,
so the buck parks with both switches off when the load is removed. Dead-time logic and
tapered gate drivers sit between the comparator and the power switches.

A self-starting beta-multiplier biases the analog blocks. When EN rises, the sequencer
counts CLK and releases the bias, the op-amp and the buck in turn, about 40, 240 and 440 ns
after EN. EN low clears the sequencer at once, without CLK. Level shifters carry the
enables to 3.3 V, and a VDDL-valid detector holds them off while VDDL is absent or
falling, so the modulator stays off when VDD comes up before VDDL.

## Pins

| pin | description | direction | type | range |
|---|---|---|---|---|
| VDD | supply of the bias, op-amp, comparator, detector and level shifters | in | 3.3 V supply | 3.0 to 3.6 V |
| VSS | ground of the analog blocks and of the sequencer | in | ground | 0 V |
| PVDD | supply of the gate drivers and the power stage, joined to VDD on the board | in | 3.3 V supply | 3.0 to 3.6 V |
| PVSS | ground of the gate drivers and the power stage, joined to VSS on the board | in | ground | 0 V |
| VDDL | supply of the sequencer | in | 1.2 V supply | 1.08 to 1.32 V |
| EN | enable, high is on, asynchronous to CLK, low clears the sequencer at once | in | 1.2 V logic | 0 or VDDL |
| CLK | reference clock, needed for wake-up only | in | 1.2 V logic | 40 MHz, 0 or VDDL |
| ENV | envelope target at half scale | in | analog | 0.25 to 1.25 V |
| ITHP | sourcing threshold of the comparator, open in power-down | in | analog current | about 15 uA from VDD through 160 kohm |
| ITHN | sinking threshold of the comparator, open in power-down | in | analog current | about 15 uA from VDD through 160 kohm |
| OUT | PA supply, op-amp output and feedback sense | out | analog | 0.5 to 2.5 V, up to 125 mA into the PA |
| SW | switching node, to the external inductor | out | power | up to PVDD, and below PVSS in each dead time until the NMOS switch conducts |

SW is not clamped at PVSS. When the PMOS switch turns off, the inductor current pulls SW
below PVSS until the NMOS switch's drain junction and then its channel take the current,
so that junction is forward biased into the substrate in every dead time. The pad, its
ESD devices and the guard rings around SW must allow for it. No bench measures the size of
this excursion.

## Operating conditions

| condition | value |
|---|---|
| VDD and PVDD | 3.0 to 3.6 V, 3.3 V typical |
| VDDL | 1.2 V +-10% |
| temperature | -20 to 85 C |
| PA load at OUT | 20 ohm in parallel with 100 pF |
| buck inductor, SW to OUT | 1 uH with 3.14 ohm in series, Q of 20 at 10 MHz |
| ENV | 0.25 to 1.25 V, so OUT is 0.5 to 2.5 V |
| ITHP and ITHN | about 15 uA each, 160 kohm from VDD, 15 mA at the op-amp's output |
| CLK | 40 MHz |
| EN at power-up | low until VDDL is valid, because EN low is the sequencer's only reset |

Every row is held at five corners, where the resistors, capacitors and bipolar devices
take the kit corner that goes with the transistors' own.

| corner | process | VDD | VDDL | temperature | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | ss | 3.0 V | 1.08 V | -20 C | wcs |
| ss_hot | ss | 3.0 V | 1.08 V | 85 C | wcs |
| ff_cold | ff | 3.6 V | 1.32 V | -20 C | bcs |
| ff_hot | ff | 3.6 V | 1.32 V | 85 C | bcs |

## Results

The figures come from the sign-off, `.ci/run` on a clean clone at commit aa2e5fb. The
op-amp is the extracted layout in every bench, and the other blocks are schematics with
estimated wire loads. The model rows come from the real-number model with its parameters
from block benches at the same corner, the seq rows from Icarus, and the flow rows from
the stock OpenROAD flow. The model's comparator bench changed after that run, so the
rows model_agreement, track_error_20mhz and model_opamp_current are from
`signoff sim signoff/etsm.toml model` and `modelrun` at the five corners at commit 21519b7.
Typical is the tt corner, and worst is the worst of the five
corners unless the row names one corner. Rows marked (own) are the project's own rows
beside the specification's.

| row | figure | limit | typical | worst | at | status |
|---|---|---|---|---|---|---|
| function_typical | RMS tracking error, 10 MHz envelope | at most 60 mV | 34.9 mV | | tt | met |
| track_error | RMS tracking error, 10 MHz envelope | at most 60 mV | 34.9 mV | 42.3 mV | ss_hot | met |
| opamp_current | op-amp RMS current over load RMS current | at most 35% | 18.1% | 25.8% | ss_hot | met |
| efficiency | load power over 3.3 V supply power | at least 50% | 65.3% | 59.8% | ff_hot | met |
| loop_ugb | loop unity-gain frequency, worst of nine points | at least 60 MHz | 62.3 MHz | 47.8 MHz | ss_hot | missed at ss_cold and ss_hot |
| loop_pm | loop phase margin, worst of nine points | at least 50 deg | 60.2 deg | 51.5 deg | ff_cold | met |
| bias_startup | bias within 5% after enable or supply ramp | at most 200 ns | 40.9 ns | 47.7 ns | ss_hot | met |
| wake_time | enable to OUT within 20 mV of 1.6 V | at most 1000 ns | 513 ns | 1496 ns | ff_cold | met at tt and ss_cold, missed at the other three |
| pd_current | power-down current, CLK stopped, settled with EN low since power-up, above 2 uA for microseconds after a wake | at most 2 uA | | 0.56 uA | ff_hot | met when settled |
| quiescent_power | enabled, 1.6 V target, no load | at most 30 mW | 28.0 mW | | tt | met |
| replica_match | replica ratio error at the thresholds, 20 mismatch samples | at most 15% | 8.0% | | tt | met |
| model_agreement | real-number model against transistors, RMS tracking error over 1.5 to 2.5 us | at most 20% | 2.6% | 3.9% | ff_cold | met |
| track_error_20mhz | RMS tracking error on the model, 20 MHz envelope (stretch) | at most 100 mV | 66.6 mV | 84.4 mV | ss_hot | met |
| seq_bench | failed checks of the sequencer bench around the model | 0 | 0 | | tt | met |
| seq_reset | sequencer outputs unknown after EN falls with CLK stopped, Icarus | 0 | 0 | | tt | met |
| seq_setup_slack | routed sequencer, worst setup slack, slow and fast with 5% derate | at least 0 ns | | 21.39 ns | slow | met |
| seq_hold_slack | routed sequencer, worst hold slack, slow and fast with 5% derate | at least 0 ns | | 0.13 ns | fast | met |
| seq_route_violations | routed sequencer, detailed-route violations | 0 | 0 | | | met |
| pd_out_peak (own) | OUT's peak in power-down, VDDL 1 us after VDD | at most 100 mV | 64 mV | 73 mV | ss_cold | met |
| logic_errors (own) | sequencer, shifters and VDDL detector on transistors | 0 | 0 | 0 | all | met |
| replica_corners (own) | replica ratio error without mismatch | at most 15% | 0.8% | 1.0% | ff_cold | met |
| opamp_offset (own) | op-amp offset at ENV, 20 mismatch samples | at most 0.8 mV one sigma | 0.72 mV | | tt | met |
| model_opamp_current (own) | op-amp RMS current over load RMS current on the model | at most 35% | 17.5% | 24.8% | ss_hot | met |

The power-down figure is the settled current with EN low since power-up. After a wake the
current stays above the 2 uA limit for the first microseconds after EN falls and decays to
this figure over tens of microseconds, because the op-amp's reference branches and tail
have no power-down clamp.

The loop's unity-gain frequency is lowest at the idle point with OUT at 0.5 V. More tail
or idle current in the op-amp would raise it, but the quiescent power is already 28.0 of
its 30 mW at tt. At ss_hot, ff_cold and ff_hot the wake time is the length of the run,
because OUT leaves the 20 mV band on the spikes at the switch edges, where the
feed-forward sized on the schematic does not match the extracted loop. Both rows are open
items of the sign-off.

## Plots

`make datasheet` runs each bench below once with
`signoff sim signoff/etsm.toml BENCH --corner CORNER --out build/datasheet/BENCH.CORNER -j 1`,
and scripts/datasheet.tcl then draws the plots with gnuplot. The runs shown were made at
commit 9efefd3. In every run the op-amp is its extracted layout and the other blocks are
schematics, and in the whole-modulator benches (track and wake) the sequencer runs
event-driven. None of the plots comes from the real-number model. These runs gave the
same figures as the sign-off run in the table above wherever both ran.

### Tracking at 10 MHz

![OUT and its target over one envelope period at tt, with the error below](datasheet_track.png)

OUT follows its target 2 x ENV over one 2 us period of the 10 MHz envelope, with the
error OUT - target below. The error is mostly a lag of about 2.1 ns, and its RMS value is
34.9 mV against 60 mV. Made by `signoff sim signoff/etsm.toml track --corner tt` at
commit 9efefd3, extracted op-amp.

### Loop gain

![Loop gain magnitude and phase at the least phase margin and the least unity-gain frequency](datasheet_loop.png)

The stab bench breaks the loop between the op-amp's output and its sense input, with the
PA load, the inductor and the feed-forward in place. It reads the loop gain at nine
operating points (OUT at 0.5, 1.6 and 2.5 V, with the op-amp sinking 60 mA, idle and
sourcing 60 mA) and reports the least unity-gain frequency and the least phase margin.
The plot shows the point behind each. The least phase margin of the sign-off,
51.5 deg, is at ff_cold with OUT at 1.6 V and the op-amp sinking 60 mA, where the loop
crosses at 135 MHz. The least unity-gain frequency, 47.8 MHz against 60 MHz, is at ss_hot
with OUT at 0.5 V and the op-amp idle. Made by
`signoff sim signoff/etsm.toml stab --corner ff_cold` and
`signoff sim signoff/etsm.toml stab --corner ss_hot` at commit 9efefd3, extracted op-amp.

### Wake

![OUT, SW and the three enables while the modulator wakes at tt](datasheet_wake.png)

EN rises at 100 ns with ENV at 0.8 V. The bias, the op-amp and the buck are released in
turn, the op-amp lifts OUT to 1.6 V before the buck starts, and OUT leaves the 20 mV band
for the last time 513 ns after EN. SW rings against the inductor while the supplies ramp
up and again when OUT rises, before the buck switches. The spikes on OUT fall on the SW
edges. Made by `signoff sim signoff/etsm.toml wake --corner tt` at commit 9efefd3,
extracted op-amp.

### Efficiency

![Efficiency at the five corners against the 50% limit](datasheet_efficiency.png)

Load power over the power drawn from the 3.3 V supplies, drivers and bias included, over
one period of the 10 MHz envelope. It is lowest at ff_hot (59.8%) and highest at ss_cold
(69.5%). Made by `signoff sim signoff/etsm.toml track --corner CORNER` for each of tt,
ss_cold, ss_hot, ff_cold and ff_hot at commit 9efefd3, extracted op-amp.

### Op-amp layout

![The op-amp's layout](opamp_layout.png)

The op-amp drawn in Magic covers 258,540 um2, with zero DRC errors and an LVS match
against its schematic in `signoff run signoff/opamp.toml`. The PMOS devices stand above a
horizontal routing channel, and the NMOS devices, resistors and capacitors below it. The
picture is drawn by `make plot` from the layout of commit bf80a2f, which is unchanged
since.

## Real-number model

model/etsm.sv is a real-number SystemVerilog model of the modulator with its PA load and
inductor. It runs in Icarus at a fixed 10 ps step on the same envelope targets as
the transistor decks, with rtl/seq.sv driving its enables. Its equations are those of the
blocks:

- The op-amp is a first stage with a finite-gain pole, an output-stage pole and an
  output curve into the load. The loop is fitted to the op-amp's loop gain with the PA
  load and the inductor at three op-amp currents (sinking 30 mA, idle, sourcing 30 mA),
  because the class-AB stage's output resistance falls several times away from idle.
  The output curve's slope is the fitted resistance at each current.
- The ripple feed-forward reaches the feedback node through a capacitive path and a
  resistive path behind a DC block, fitted to the op-amp's SW-to-OUT response from 5 to
  50 MHz.
- The comparator switches on the op-amp current at its two thresholds after its delay
  and the drivers' delay, with the dead time between the switches, their on-resistances,
  the zero-current detector's trip and the body diodes in the dead time.
- The supply energy counts the analog quiescent current, the current that the op-amp
  sources, the inductor current through the PMOS switch, and the switching energy of
  each cycle.

scripts/model.tcl takes every parameter from block benches at the bench's corner:
benches/model/loop.sp (loop gain at three currents, SW-to-OUT response, quiescent current
and current limits), benches/model/comparator.sp (trip currents and delay at OUT 1.6 V),
and the buck and detector benches. Two benches of the
sign-off run it. The model bench also runs the transistor track deck stopped at 2.5 us
and compares the RMS tracking errors over 1.5 to 2.5 us, and runs the 20 MHz envelope on
the model. The modelrun bench prints the model's own figures on the 10 MHz envelope over
1.5 to 3.5 us.

| corner | model error (mV) | transistor error (mV) | agreement | 20 MHz error on the model (mV) |
|---|---|---|---|---|
| tt | 32.4 | 31.6 | 2.6% | 66.6 |
| ss_cold | 36.3 | 36.2 | 0.2% | 80.3 |
| ss_hot | 38.6 | 37.9 | 1.8% | 84.4 |
| ff_cold | 29.5 | 28.4 | 3.9% | 53.9 |
| ff_hot | 29.7 | 28.6 | 3.7% | 57.0 |

These figures come from `signoff sim signoff/etsm.toml model` at the five corners at
commit 21519b7 (model against the extracted op-amp and schematic blocks). On its own
bench, over 1.5 to 3.5 us, the model gives the figures below at the same commit, beside
those of the transistor track bench of the sign-off at commit aa2e5fb. Its efficiency is 1.5 to 2.7 points below the transistors'.

| corner | tracking error, model / transistors (mV) | op-amp current, model / transistors | efficiency, model / transistors |
|---|---|---|---|
| tt | 34.9 / 34.9 | 17.5% / 18.1% | 63.4% / 65.3% |
| ss_cold | 40.9 / 40.1 | 21.4% / 22.4% | 68.0% / 69.5% |
| ss_hot | 43.3 / 42.3 | 24.8% / 25.8% | 65.4% / 67.3% |
| ff_cold | 32.3 / 30.8 | 17.8% / 18.8% | 59.9% / 62.0% |
| ff_hot | 32.2 / 31.0 | 18.3% / 20.4% | 57.1% / 59.8% |

![The model's tracking error against the transistors' at tt](datasheet_model.png)

The model follows the transistors' error waveform closely, including the lag of about
2 ns and the steps at the switch edges. Its ripple is somewhat larger and shifted in phase.
Made by `signoff sim signoff/etsm.toml model --corner tt` through `make datasheet` at
commit ee658b3, extracted op-amp and schematic blocks. That model took its comparator's
thresholds and delay from the comparator's own bench (1.1% apart at tt); the plot was not
drawn again after the model's comparator bench replaced it.
