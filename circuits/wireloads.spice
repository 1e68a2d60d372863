* Estimated wire loads of the macro's logic nets, for the converter configuration's benches only
* (signoff/schavo.toml simulates its leaf cells, and these wires lie between them). The macro's
* schematic (circuits/schavo.spice) holds none: its LVS refuses an ideal element, and the drawn
* macro's extraction (signoff/macro.toml) gives the real wires. Both views of the SAR logic
* (circuits/sar_logic_cosim.spice and the synthesised gates, synth/gates2spice.py) place this
* subcircuit on their ports; the benches include this file (scripts/benchgen.py).
.subckt schavo_wires CLKI TRK TOP EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 WAKE VSS
* ~150 um from the clock buffer to the core and the logic
CwCLKI CLKI VSS 25f
* ~200 um to the DAC drivers and the top-plate switches
CwTRK TRK VSS 30f
CwTOP TOP VSS 30f
CwEN EN VSS 20f
CwDP9 DP9 VSS 30f
CwDP8 DP8 VSS 30f
CwDP7 DP7 VSS 30f
CwDP6 DP6 VSS 30f
CwDP5 DP5 VSS 30f
CwDP4 DP4 VSS 30f
CwDP3 DP3 VSS 30f
CwDP2 DP2 VSS 30f
CwDP1 DP1 VSS 30f
CwDP0 DP0 VSS 30f
* ~100 um along the lane to the VCM divider
CwWAKE WAKE VSS 15f
.ends schavo_wires
