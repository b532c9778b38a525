test deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/clamp.spice
.include circuit/sadrim.spice
.param vdd=1.8 code=14
.end
