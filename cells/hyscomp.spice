.subckt hyscomp isense out ithp ithn ib q qb en enb vdd vss

* BIAS
XMB1 ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ takes the 10 uA from the bias
XMB2 nb ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMB3 nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1 $ 10 uA reference for the sinks
XMBD1 ib en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMBD2 nb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* CONVEYOR INPUT PAIRS
* OUT spans 0.5 to 2.5 V on a supply as low as 3.0 V, so an NMOS and a PMOS
* pair share the work. Each drives one gate node of the class-AB output.
XMTN tailn nb vss vss sg13_hv_nmos w=4u l=2u ng=1 $ 20 uA
XMNA gp out tailn vss sg13_hv_nmos w=4u l=1u ng=1 $ works from OUT = 1.1 V up
XMNB dn isense tailn vss sg13_hv_nmos w=4u l=1u ng=1
XMLA gp dn vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XMLB dn dn vdd vdd sg13_hv_pmos w=4u l=1u ng=1

XMTP tailp ib vdd vdd sg13_hv_pmos w=8u l=2u ng=1 $ 20 uA
XMPA gn out tailp vdd sg13_hv_pmos w=8u l=1u ng=1 $ works up to VDD - 1.2 V
XMPB dp isense tailp vdd sg13_hv_pmos w=8u l=1u ng=1
XMKA gn dp vss vss sg13_hv_nmos w=2u l=1u ng=1
XMKB dp dp vss vss sg13_hv_nmos w=2u l=1u ng=1

* FLOATING CLASS-AB CONTROL
XMIP gp ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ 10 uA through the floating pair
XMIN gn nb vss vss sg13_hv_nmos w=2u l=2u ng=1
XMFP gn abp gp vdd sg13_hv_pmos w=4u l=0.5u ng=1
XMFN gp abn gn vss sg13_hv_nmos w=2u l=0.5u ng=1

XMAN0 abn ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMAN2 abn abn abn1 vss sg13_hv_nmos w=4u l=0.5u ng=1 $ twice XMFN at twice its current
XMAN1 abn1 abn1 vss vss sg13_hv_nmos w=20u l=0.5u ng=4 $ 2/5 of XMON, about 35 uA idle
XMAP0 abp nb vss vss sg13_hv_nmos w=2u l=2u ng=1
XMAP2 abp abp abp1 vdd sg13_hv_pmos w=8u l=0.5u ng=1 $ twice XMFP at twice its current
XMAP1 abp1 abp1 vdd vdd sg13_hv_pmos w=32u l=0.4u ng=8 $ 2/5 of XMOP
XMAD1 abn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMAD2 abp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* CONVEYOR OUTPUT AND COPIES
* Cascodes hold the drains of the output devices and of their copies at the
* same voltage, so the copy ratio does not move with OUT.
XMON nm gn vss vss sg13_hv_nmos w=50u l=0.5u ng=10 $ 250 uA with 0.3 V across it
XMONC isense vbcn nm vss sg13_hv_nmos w=100u l=0.5u ng=20 $ saturated down to ISENSE = 0.5 V, sinks 0.6 mA at ss and -20 C
XMOP np gp vdd vdd sg13_hv_pmos w=80u l=0.4u ng=16 $ 250 uA with 0.3 V across it
XMOPC isense vbcp np vdd sg13_hv_pmos w=80u l=0.4u ng=16 $ saturated up to ISENSE = VDD - 0.6 V
XCCN isense gn cap_cmim w=8u l=8u $ 100 fF Miller
XCCP isense gp cap_cmim w=8u l=8u
XMGD1 gp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMGD2 gn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

XMCB1 vbcn ib vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMCB2 vbcn vbcn vss vss sg13_hv_nmos w=1u l=1u ng=1 $ about 1.0 V, leaves 0.2 to 0.4 V on XMON
XMCB3 vbcp nb vss vss sg13_hv_nmos w=2u l=2u ng=1
XMCB4 vbcp vbcp vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ about VDD - 1.2 V
XMCD1 vbcn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMCD2 vbcp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

XMCNS ns1 gn vss vss sg13_hv_nmos w=10u l=0.5u ng=2 $ 1/5 of XMON, finger for finger
XMCNSC setsense vbcn ns1 vss sg13_hv_nmos w=20u l=0.5u ng=4 $ 1/5 of XMONC
XMCPS ps1 gp vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4 $ 1/5 of XMOP
XMCPSC setsense vbcp ps1 vdd sg13_hv_pmos w=16u l=0.4u ng=4
XMCNR nr1 gn vss vss sg13_hv_nmos w=10u l=0.5u ng=2
XMCNRC resetsense vbcn nr1 vss sg13_hv_nmos w=20u l=0.5u ng=4
XMCPR pr1 gp vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4
XMCPRC resetsense vbcp pr1 vdd sg13_hv_pmos w=16u l=0.4u ng=4

* THRESHOLD MIRRORS
* The pin switches open in power-down, so the external resistors carry no current.
XMSWP ithp en thp vss sg13_hv_nmos w=4u l=0.45u ng=1 $ pin switch
XMTP1 thp thp vss vss sg13_hv_nmos w=8u l=4u ng=1 $ long, its copy sits 1.2 V higher
XMTP2 thpm thp vss vss sg13_hv_nmos w=15.8u l=4u ng=2 $ x2 less 1.4% for its higher drain
XMTP3 thpm thpm vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMTP4 setsense thpm vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMTD1 thp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMTD2 thpm en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

XMSWN ithn en thn vss sg13_hv_nmos w=4u l=0.45u ng=1 $ pin switch
XMTN1 thn thn vss vss sg13_hv_nmos w=8u l=4u ng=1
XMTN2 resetsense thn vss vss sg13_hv_nmos w=16u l=4u ng=2 $ x2
XMTD3 thn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

XMSD setsense en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMRD resetsense enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* CURRENT COMPARATORS
* Each sense node is held near its inverter threshold by two followers driven
* from the inverter output, so it moves only a few hundred mV when it trips.
* The followers carry the difference current. Their switches open in
* power-down, where the sense nodes are pulled to the rails.
XMD1P set setsense vdd vdd sg13_hv_pmos w=1.5u l=1u ng=1 $ weak, it idles at its threshold
XMD1N set setsense vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XMF1N vdd set setsense vss sg13_hv_nmos w=4u l=0.45u ng=1 $ passes up to 60 uA
XMF1P fs1 set setsense vdd sg13_hv_pmos w=8u l=0.4u ng=2
XMF1S fs1 en vss vss sg13_hv_nmos w=4u l=0.45u ng=1

XMD3P resetb resetsense vdd vdd sg13_hv_pmos w=1.5u l=1u ng=1 $ weak, it idles at its threshold
XMD3N resetb resetsense vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XMF3N fr1 resetb resetsense vss sg13_hv_nmos w=4u l=0.45u ng=1
XMF3S fr1 enb vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XMF3P vss resetb resetsense vdd sg13_hv_pmos w=8u l=0.4u ng=2

XMD2P setb set vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMD2N setb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMD4P resetr resetb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMD4N resetr resetb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMD5P resetn resetr vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMD5N resetn resetr vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* SR LATCH
XML1P qint setb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XML2P qint qbint vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XML1N qint setb nl1 vss sg13_hv_nmos w=2u l=0.45u ng=1
XML2N nl1 qbint vss vss sg13_hv_nmos w=2u l=0.45u ng=1

XML3P qbint resetn vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XML4P qbint qint vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XML5P qbint en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XML3N qbint resetn nl2 vss sg13_hv_nmos w=3u l=0.45u ng=1
XML4N nl2 qint nl3 vss sg13_hv_nmos w=3u l=0.45u ng=1
XML5N nl3 en vss vss sg13_hv_nmos w=3u l=0.45u ng=1

* OUTPUT BUFFERS
XMQP q qbint vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
XMQN q qbint vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMQBP qb qint vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
XMQBN qb qint vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIRE ESTIMATES
XCW1 isense vss cparasitic c=50f
XCW2 out vss cparasitic c=20f

.ends
