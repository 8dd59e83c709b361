.include clock_generator.spice
.include switch_pair.spice
.include sampling_network.spice
.include ota.spice
.include bias_bank.spice

.subckt sampler inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd vss
xcore inp inn outp outn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd vss sampler_core
.ends sampler

* The amplifier outputs (drivep, driven) and their loads (outp, outn) are separate ports
* only so that the stability bench can break both hold loops there; sampler joins them.
.subckt sampler_core inp inn outp outn drivep driven clk monitor vcm ibias phi1 phi2 phi2e vdd vss
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss clock_generator
xswitch inp inn sp sn phi1 phi1b vdd vss switch_pair
xnetwork sp sn xp xn outp outn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sampling_network
xota xp xn drivep driven outp outn vcm vbn vbncas vbp vbpcas phi1 phi1b phi2 phi2b vdd vss ota
xbias ibias monitor vbn vbncas vbp vbpcas vdd vss bias_bank

* estimated wiring
* The switch pair is drawn, and its extraction holds its own wiring: 11 fF on sp and sn, 29 fF
* on phi1 and 21 fF on phi1b. What stays here is the wiring between blocks, and on sp and sn
* the 25 fF bottom-plate parasitic of Cs, which the MIM model lacks.
cwiresp sp vss 30f
cwiresn sn vss 30f
cwirexp xp vss 10f
cwirexn xn vss 10f
cwireoutp outp vss 40f
cwireoutn outn vss 40f
cwirephi1 phi1 vss 10f
cwirephi1b phi1b vss 10f
cwirephi1e phi1e vss 20f
cwirephi1eb phi1eb vss 20f
cwirephi2 phi2 vss 20f
cwirephi2b phi2b vss 20f
cwirevcm vcm vss 20f
.ends sampler_core
