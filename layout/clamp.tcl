drc off
snap internal
cellname rename (UNNAMED) clamp
source [file join [file dirname [info script]] place_route.tcl]

# Each stage of a pre-driver stands next to the next one, and its last stage next to the
# clamp it drives; every device wider than S1's 5 um units is split into units no taller than
# them, so that the row stays low and the gate straps stay short.
set box [lay::row {
    {a1n nfet 0.5 0.15 {A1 S1ON VSS VSS}}
    {a1p pfet 0.84 0.15 {A1 S1ON VDD VDD}}
    {a2p pfet 3 0.18 {A2 A1 VDD VDD}}
    {a2n nfet 1.5 0.15 {A2 A1 VSS VSS}}
    {a3n0 nfet 3.35 0.15 {G1 A2 VSS VSS}}
    {a3n1 nfet 3.35 0.15 {G1 A2 VSS VSS}}
    {a3p0 pfet 4.45 0.15 {G1 A2 VDD VDD}}
    {a3p1 pfet 4.45 0.15 {G1 A2 VDD VDD}}
    {a3p2 pfet 4.45 0.15 {G1 A2 VDD VDD}}
    {s1u0 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u1 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u2 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u3 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u4 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u5 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u6 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u7 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u8 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u9 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u10 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s1u11 pfet 5 0.18 {OUT G1 VDDS VDDS}}
    {s2u0 nfet 5 0.15 {OUT G2 VSS VSS}}
    {s2u1 nfet 5 0.15 {OUT G2 VSS VSS}}
    {s2u2 nfet 5 0.15 {OUT G2 VSS VSS}}
    {s2u3 nfet 5 0.15 {OUT G2 VSS VSS}}
    {b2n nfet 2.7 0.15 {G2 B1 VSS VSS}}
    {b1n nfet 0.42 0.15 {B1 S2ON VSS VSS}}
    {b1p pfet 0.84 0.18 {B1 S2ON VDD VDD}}
    {b2p0 pfet 2.75 0.15 {G2 B1 VDD VDD}}
    {b2p1 pfet 2.75 0.15 {G2 B1 VDD VDD}}
} 0 0]

# The inputs and the first stages join their gates just above them, away from the high channel.
lay::bars $box {S1ON S2ON A1 B1}

# Supplies and OUT carry up to 5 mA, so they run on wide straps below the channel.
lay::strapped $box {OUT S1ON S2ON VDD VDDS VSS} {A1 B1 A2 G1 G2} {{OUT 1.2} {VDDS 1.2} {VSS 1.2} {VDD 0.8}}
save clamp
gds write clamp.gds
quit -noprompt
