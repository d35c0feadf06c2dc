# Yosys: yosys -c sta/map.tcl, with the design, the written libraries and the kit's
# gates named in the environment by dogwatch path

set design $::env(DOGWATCH_DESIGN)
set top $::env(DOGWATCH_TOP)
set written $::env(DOGWATCH_LIBERTY)
set kit $::env(DOGWATCH_KIT_LIB)
set mapped $::env(DOGWATCH_MAPPED)

# CELLS AS BLACK BOXES
foreach library $written {
    yosys read_liberty -lib $library
}
yosys read_liberty -lib $kit

# SYNTHESIS
yosys read_verilog $design
yosys synth -top $top -flatten -noabc

# FLOPS FROM THE WRITTEN LIBRARIES
set options {}
foreach library $written {
    lappend options -liberty $library
}
yosys dfflibmap {*}$options

# GATES FROM THE KIT
# The adders are kept out because ABC warns on multi-output cells, and scorr is left
# out of the default script because it warns on a network with no flops in it.
yosys abc -liberty $kit -dont_use *__fa_* -dont_use *__fah* -dont_use *__ha_* \
    -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
yosys opt_clean
yosys check -assert
yosys stat

yosys write_verilog -noattr -noexpr $mapped
