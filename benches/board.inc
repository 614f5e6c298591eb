* BOARD AROUND THE MODULATOR
* Shared by the whole-modulator decks, which add ENV, EN, CLK, the PA load and
* vddl_start, the time at which VDDL starts to rise.
.include $ROOT/benches/sequencer.inc

* SUPPLIES AND PACKAGE
* The decks start from the zero state (uic), so the supplies ramp up at power-on,
* VDDL last, and every latch comes up as it would on the board.
Vvdd vdd_board 0 PWL(0 0 20n {vdd})
Lvdd vdd_board vdd_pin 0.3n
Rvdd vdd_pin vdd 20m
Vpvdd pvdd_board 0 PWL(0 0 20n {vdd})
Lpvdd pvdd_board pvdd_pin 0.3n
Rpvdd pvdd_pin pvdd 20m
Lvss 0 vss_pin 0.3n
Rvss vss_pin vss 20m
Lpvss 0 pvss_pin 0.3n
Rpvss pvss_pin pvss 20m
Vvddl vddl_board 0 PWL(0 0 {vddl_start} 0 {vddl_start + 20n} {vddl})
Rvddl vddl_board vddl 1

* THRESHOLD RESISTORS
* Fed from the VDD source, so power-down counts their current.
Rithp vdd_board ithp 160k
Rithn vdd_board ithn 160k

* SOURCE IMPEDANCES
Ren en_src en 50
Rclk clk_src clk 50
Renv env_src env 50

* INDUCTOR AND OUTPUT
* Q of 20 at 10 MHz. The op-amp current is taken between the OUT pin and the PA node.
Lsw sw sw_pkg 0.3n
Lbuck sw_pkg buck_mid 1u
Rbuck buck_mid pa 3.14
Lout out out_pkg 0.3n
Vamp out_pkg pa 0

* MODULATOR
Xetsm vdd vss pvdd pvss vddl en clk env ithp ithn out sw etsm
