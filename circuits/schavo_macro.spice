* Schavo macro for its LVS and extraction (signoff/macro.toml): circuits/schavo.spice, whose SAR logic is
* here the routed block of the stock OpenROAD flow as kit cells (build/flow/sar_logic_lvs.spice, which
* make builds from the flow's final netlist with synth/final2spice.py). The converter's benches take
* circuits/schavo.spice with a logic view of their own.
.include schavo.spice
.include ../build/flow/sar_logic_lvs.spice
