.subckt etsm VDD VSS PVDD PVSS VDDL EN CLK ENV ITHP ITHN OUT SW

* SEQUENCER AND ENABLES
* The bench picks the sequencer's view: event-driven in the whole-modulator decks.
Xseq CLK EN en_bias en_amp en_buck VDDL VSS sequencer
Xvalid VDDL vddl_valid vddl_validb VDD VSS vddlvalid
Xshift_bias en_bias bias_on bias_off vddl_valid vddl_validb VDDL VDD VSS lvlshift
Xshift_amp en_amp amp_on amp_off vddl_valid vddl_validb VDDL VDD VSS lvlshift
Xshift_buck en_buck buck_on buck_off vddl_valid vddl_validb VDDL VDD VSS lvlshift

* BIAS
Xbias bias_on bias_off ib_amp ib_comp ib_zcd VDD VSS bias

* LINEAR PATH
* The divider senses OUT at the pin, so sense and out are one net here.
Xamp ENV OUT OUT SW isense ib_amp amp_on amp_off VDD VSS opamp

* SWITCHING PATH
Xcomp isense OUT ITHP ITHN ib_comp q qb amp_on amp_off VDD VSS hyscomp
Xzcd SW ng q zero ib_zcd buck_on buck_off VDD VSS zcd
Xdead q zero buck_on pg ng pdrv ndrv PVDD PVSS deadtime
Xdrive_p pdrv pg PVDD PVSS gatedrv
Xdrive_n ndrv ng PVDD PVSS gatedrv
Xpower pg ng SW PVDD PVSS powerstage

* SUPPLY DECOUPLING
Xdecap_analog VDD VSS decap
Xdecap_power PVDD PVSS decap

* WIRE ESTIMATES
* About 300 um of routing between the core blocks for each of these nets.
Xwire_isense isense VSS cparasitic c=40f
Xwire_q q VSS cparasitic c=45f
Xwire_zero zero VSS cparasitic c=45f
Xwire_bias_on bias_on VSS cparasitic c=30f
Xwire_amp_on amp_on VSS cparasitic c=60f
Xwire_buck_on buck_on VSS cparasitic c=60f
Xwire_bias_off bias_off VSS cparasitic c=30f
Xwire_amp_off amp_off VSS cparasitic c=60f
Xwire_buck_off buck_off VSS cparasitic c=60f
Xwire_vddl_valid vddl_valid VSS cparasitic c=20f
Xwire_vddl_validb vddl_validb VSS cparasitic c=20f
Xwire_ib_amp ib_amp VSS cparasitic c=30f
Xwire_ib_comp ib_comp VSS cparasitic c=30f
Xwire_ib_zcd ib_zcd VSS cparasitic c=30f
Xwire_out OUT VSS cparasitic c=250f
Xwire_sw SW VSS cparasitic c=250f
.ends etsm
