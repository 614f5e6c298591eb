.subckt zcd sw ng q zero ib en enb vdd vss

* BIAS
XMB1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMB2 vb ib vdd vdd sg13_hv_pmos w=2u l=2u ng=1 $ half of ib
XMB0 vb vb vss vss sg13_hv_nmos w=5u l=1u ng=1 $ 5 uA, every tail copies this density
XMBD1 ib en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMBD2 vb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XCB vb vss cap_cmim w=18u l=18u $ 0.5 pF against the gate kick from SW

* COMMON-GATE INPUT
* The input device sits on SW and its twin on VSS, with one gate bias, so the
* stage balances at 0 V on SW. The input switch follows ng and keeps the
* dead-time diode step off the stage. An always-on copy on the reference side
* cancels the drop of the bias current across it.
XM1 oa vb rfi vss sg13_hv_nmos w=10u l=1u ng=2 $ 10 uA, large area for offset
XM2 ob vb swi vss sg13_hv_nmos w=10u l=1u ng=2
XMSR rfi vdd vss vss sg13_hv_nmos w=20u l=0.45u ng=2
XMSS swi ng sw vss sg13_hv_nmos w=20u l=0.45u ng=2 $ about 80 ohm, 0.8 mV drop
XMLA oa oa vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ small load for speed, gain about 5
XMLB ob ob vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMSG swi ngb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ holds the input at VSS while ng is low
XMGIP ngb ng vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMGIN ngb ng vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* PARKING
* While ng is low an extra sink parks the comparator on the negative side,
* where every NMOS phase begins, so nothing has to recover when ng rises.
XMOB1 ob ngb obs vss sg13_hv_nmos w=1u l=0.45u ng=1
XMOB2 obs vb vss vss sg13_hv_nmos w=2u l=1u ng=1 $ 2 uA, above the early-trip current

* EARLY TRIP
* A small current into the input side moves the trip point about 3 mV below
* zero. This cancels the detector delay of about 5 ns at an inductor slope of
* 1.5 mA/ns, so slower and faster slopes trip a few mA early and late.
XMOF ob ib vdd vdd sg13_hv_pmos w=0.5u l=4.9u ng=1 $ about 0.5 uA

* GAIN STAGES
* Diode loads keep every stage linear and fast. Only the last stage swings wide.
XMT2 tail2 vb vss vss sg13_hv_nmos w=10u l=1u ng=2 $ 10 uA
XMN2A pa ob tail2 vss sg13_hv_nmos w=4u l=0.45u ng=1
XMN2B pb oa tail2 vss sg13_hv_nmos w=4u l=0.45u ng=1
XMP2A pa pa vdd vdd sg13_hv_pmos w=0.5u l=0.75u ng=1
XMP2B pb pb vdd vdd sg13_hv_pmos w=0.5u l=0.75u ng=1

XMT3 tail3 vb vss vss sg13_hv_nmos w=10u l=1u ng=2 $ 10 uA
XMN3A ra pa tail3 vss sg13_hv_nmos w=4u l=0.45u ng=1
XMN3B rb pb tail3 vss sg13_hv_nmos w=4u l=0.45u ng=1
XMP3A ra ra vdd vdd sg13_hv_pmos w=0.5u l=0.75u ng=1
XMP3B rb rb vdd vdd sg13_hv_pmos w=0.5u l=0.75u ng=1

* OUTPUT STAGE
* Copies of both diode loads, one of them through a mirror, so the stage
* switches where the stages before it balance.
XMI0P nd ra vdd vdd sg13_hv_pmos w=1u l=0.75u ng=1
XMI0N nd nd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMI1P cmp rb vdd vdd sg13_hv_pmos w=1u l=0.75u ng=1 $ twice the load, 10 uA
XMI1N cmp nd vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMND nd enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMCD cmp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI2P cmpi cmp vdd vdd sg13_hv_pmos w=1u l=1u ng=1 $ low threshold, cmp starts low
XMI2N cmpi cmp vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMI3P cmpo cmpi vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMI3N cmpo cmpi vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* BLANKING
* The set path is held off for about 3 ns after ng rises, while the input
* settles from the dead-time step.
XMK1P ngd1 ng vdd vdd sg13_hv_pmos w=1u l=2u ng=1 $ long gates set the delay
XMK1N ngd1 ng vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XMK2P ngd2 ngd1 vdd vdd sg13_hv_pmos w=1u l=2u ng=1
XMK2N ngd2 ngd1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XMK3P ngd3 ngd2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1
XMK3N ngd3 ngd2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XMK4P ngd ngd3 vdd vdd sg13_hv_pmos w=1u l=2u ng=1
XMK4N ngd ngd3 vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* SET GATE
XMS1P setb cmpo vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMS2P setb ng vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMS3P setb ngd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMS1N setb cmpo ns1 vss sg13_hv_nmos w=2u l=0.45u ng=1
XMS2N ns1 ng ns2 vss sg13_hv_nmos w=2u l=0.45u ng=1
XMS3N ns2 ngd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMS4P set setb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMS4N set setb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* LATCH
* The reset input (q or power-down) wins over set.
XMR1P nr1 q vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
XMR2P nr2 enb nr1 vdd sg13_hv_pmos w=3u l=0.4u ng=1
XMR3P zint zintb nr2 vdd sg13_hv_pmos w=3u l=0.4u ng=1
XMR1N zint q vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMR2N zint enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMR3N zint zintb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

XMR4P nr3 set vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMR5P zintb zint nr3 vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMR4N zintb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMR5N zintb zint vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* OUTPUT BUFFER
XMO1P zerob zint vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMO1N zerob zint vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMO2P zero zerob vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
XMO2N zero zerob vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIRE ESTIMATES
XCW1 sw vss cparasitic c=30f

.ends
