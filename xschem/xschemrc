# xschem setup for the walledcap-primitives views.
#
# Sources the kit's xschemrc (device symbols, model paths), then adds this folder to the
# symbol search path. PDK_ROOT comes from the environment. PDK is set here because the kit's
# xschemrc builds its symbol and model paths from it.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist options, one netlist for both ngspice and LVS:
# - top_is_subckt: the top schematic becomes a .subckt; its ports follow the pins'
#   sim_pinnumber attributes;
# - lvs_netlist off: devices keep their normal `format`, X instances of the kit's
#   sg13_hv_nmos, sg13_hv_pmos and cap_cmim subcircuits, which is how the layout extractor
#   writes them;
# - hierarchical (flat_netlist off): xschem's flat netlist has no .subckt around the top and
#   is upper case, so the cells netlisted for LVS draw their devices in place with numeric
#   sizes instead of instantiating the parameterised primitives.
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
set flat_netlist 0
