* Gersc 2:1 switched-capacitor step-down converter, top level

.subckt gersc VIN VSS VOUT CLK VREF TRIM0 TRIM1 TRIM2 TRIM3

* BLOCKS
xbias VIN VSS PBIAS NCAS bias_gen
xcomparator VIN VSS VREF FB PBIAS NCAS COMP comparator
xphase VIN VSS CLK COMP PBIAS G1B G2 G3 G4 phase_gen
xpower VIN VSS VOUT G1B G2 G3 G4 power_stage
xdivider VIN VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 FB divider

* WIRE ESTIMATES BETWEEN BLOCKS
* Gate lines run about 100 um from the drivers to the switches.
xwire_g1b G1B VSS cparasitic c=12f
xwire_g2 G2 VSS cparasitic c=12f
xwire_g3 G3 VSS cparasitic c=12f
xwire_g4 G4 VSS cparasitic c=12f
xwire_comp COMP VSS cparasitic c=5f
xwire_pbias PBIAS VSS cparasitic c=8f
xwire_ncas NCAS VSS cparasitic c=5f
xwire_clk CLK VSS cparasitic c=10f
xwire_vref VREF VSS cparasitic c=5f

.ends gersc
