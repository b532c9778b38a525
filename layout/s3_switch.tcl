drc off
snap internal
cellname rename (UNNAMED) s3_switch
source [file join [file dirname [info script]] place_route.tcl]

# SIZES
set w 24                                          ;# main switch, um
set main [lay::grid [expr {$w / 8.0}]]              ;# eight units
set refill [lay::grid [expr {$w / 2.5 / 2}]]      ;# two units
set share [lay::grid [expr {$w / 3.5 / 2}]]       ;# two units
set cascode [lay::grid [expr {$w / 5.0}]]
set pulldown [lay::grid [expr {$w / 7.0}]]
set pullup [lay::grid [expr {$w / 10.0}]]
set lift [lay::grid [expr {$w / 3.5}]]
set plate [lay::grid [expr {sqrt(11.9 * $w) - 0.15}]]

# ROW
# The freewheel and the main switch share LX at the left. The boot capacitor lies under the
# T devices, its bottom-plate contact under the plate devices, which face the hold logic;
# the gate drive closes the loop at the right end.
set entries {}
lappend entries {xfin nfet 1 0.15 {FWB FW VSS VSS}}
lappend entries {xfip pfet 2 0.15 {FWB FW VDD VDD}}
foreach unit {0 1 2 3} { lappend entries [list xfp$unit pfet 5 0.15 {LX FWB CER VDD}] }
foreach unit {0 1} { lappend entries [list xfn$unit nfet 5 0.15 {LX FW CER VSS}] }
foreach unit {0 1 2 3 4 5 6 7} { lappend entries [list xmn$unit nfet $main 0.15 {LX G OUT VSS}] }
lappend entries {xmnp nfet 0.5 0.3 {P G B VSS}}
lappend entries [list xcb mim $plate $plate {T B}]
foreach unit {0 1} { lappend entries [list xmp1$unit pfet $refill 0.15 {VDD G T T}] }
lappend entries {xmp3 pfet 0.5 0.3 {P G T T}}
foreach unit {0 1} { lappend entries [list xmp2$unit pfet $share 0.18 {G P T T}] }
lappend entries [list xmc nfet $cascode 0.15 {G VDD X VSS}]
lappend entries {xmnon nfet 2 0.15 {P ON B VSS}}
lappend entries [list xbd nfet $pulldown 0.15 {B HOLD VSS VSS}]
lappend entries [list xtp pfet $lift 0.15 {B HOLD OUT VDD}]
lappend entries [list xtb nfet $pulldown 0.15 {B X OUT VSS}]
lappend entries {xmpu pfet 2 0.15 {P ON VDD VDD}}
lappend entries {xh3 pfet 1.5 0.15 {HOLD ON VDD VDD}}
lappend entries {xh4 pfet 1.5 0.15 {HOLD X VDD VDD}}
lappend entries [list xxp pfet $pullup 0.18 {X ONB VDD VDD}]
lappend entries {xon1p pfet 2 0.15 {ONB ON VDD VDD}}
lappend entries {xh1 nfet 1.5 0.15 {HOLD X H1 VSS}}
lappend entries {xh2 nfet 1.5 0.15 {H1 ON VSS VSS}}
lappend entries [list xxn nfet $pulldown 0.15 {X ONB VSS VSS}]
lappend entries {xon1n nfet 1 0.15 {ONB ON VSS VSS}}
set box [lay::row $entries 0 0]

# CHANNELS
# LX, OUT and CER carry the inductor current on wide tracks. Each track settles next to the
# row where the ones before it leave room, so the boosted and fast nodes go first.
lay::wide LX 2
lay::wide OUT 2
lay::wide CER 1.5
lay::wide VSS 1
lay::wide VDD 1
lay::finishpacked $box {OUT LX CER ON FW VDD VSS} {T G B P X HOLD ONB H1 OUT LX CER}
save s3_switch
gds write s3_switch.gds
quit -noprompt
