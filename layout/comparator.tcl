drc off
snap internal
cellname rename (UNNAMED) comparator
source [file join [file dirname [info script]] place_route.tcl]

# Every device is one finger in its own guard ring; the input pair and the holds are split
# into units in common-centroid order, with dummies at the ends of the pair.
set box [lay::row {
    {enp pfet 1.26 0.2 {enb EN VDDA VDDA}}
    {tap1 pfet 4 0.2 {trapa HOLDA VDDA VDDA}}
    {tap2 pfet 4 0.2 {tra enb trapa VDDA}}
    {gap pfet 12 0.15 {ga tra VDDA VDDA}}
    {gbp pfet 12 0.15 {gb trb VDDA VDDA}}
    {tbp2 pfet 4 0.2 {trb enb trbpb VDDA}}
    {tbp1 pfet 4 0.2 {trbpb HOLDB VDDA VDDA}}
    {enn nfet 2 0.15 {enb EN VSS VSS}}
    {tan1 nfet 6 0.15 {tra HOLDA VSS VSS}}
    {tan2 nfet 1 0.15 {tra enb VSS VSS}}
    {gan nfet 3 0.15 {ga tra VSS VSS}}
    {gbn nfet 3 0.15 {gb trb VSS VSS}}
    {tbn2 nfet 1 0.15 {trb enb VSS VSS}}
    {tbn1 nfet 6 0.15 {trb HOLDB VSS VSS}}
    {za nfet 0.42 0.15 {A enb VSS VSS}}
    {dna nfet 4 0.15 {A ga A VSS}}
    {da pfet 8 0.15 {A tra A VDDA}}
    {sa0 pfet 8 0.15 {A ga OUT VDDA}}
    {sna0 nfet 4 0.15 {A tra OUT VSS}}
    {snb0 nfet 4 0.15 {B trb OUT VSS}}
    {sb0 pfet 8 0.15 {B gb OUT VDDA}}
    {ca mim 2.2 2.2 {A VSS}}
    {cb mim 2.2 2.2 {B VSS}}
    {sb1 pfet 8 0.15 {B gb OUT VDDA}}
    {snb1 nfet 4 0.15 {B trb OUT VSS}}
    {sna1 nfet 4 0.15 {A tra OUT VSS}}
    {sa1 pfet 8 0.15 {A ga OUT VDDA}}
    {db pfet 8 0.15 {B trb B VDDA}}
    {dnb nfet 4 0.15 {B gb B VSS}}
    {zb nfet 0.42 0.15 {B enb VSS VSS}}
    {dummy0 nfet 8 0.25 {VSS VSS VSS VSS}}
    {ina0 nfet 8 0.25 {xa A tail VSS}}
    {inb0 nfet 8 0.25 {xb B tail VSS}}
    {inb1 nfet 8 0.25 {xb B tail VSS}}
    {ina1 nfet 8 0.25 {xa A tail VSS}}
    {dummy1 nfet 8 0.25 {VSS VSS VSS VSS}}
    {rte nfet 1 0.15 {VDDA EN tailen VSS}}
    {rt nfet 1 0.15 {tailen stn tail VSS}}
    {tail nfet 12 0.15 {tail clk VSS VSS}}
    {na nfet 8 0.15 {oa ob xa VSS}}
    {nb nfet 8 0.15 {ob oa xb VSS}}
    {ra pfet 4 0.15 {oa clk VDDA VDDA}}
    {eq pfet 2 0.15 {xa clk xb VDDA}}
    {rb pfet 4 0.15 {ob clk VDDA VDDA}}
    {pa pfet 10 0.15 {oa ob VDDA VDDA}}
    {pb pfet 10 0.15 {ob oa VDDA VDDA}}
    {bap pfet 2 0.2 {pa oa VDDA VDDA}}
    {bbp pfet 2 0.2 {pb ob VDDA VDDA}}
    {ban nfet 0.42 0.15 {pa oa VSS VSS}}
    {bbn nfet 0.42 0.15 {pb ob VSS VSS}}
    {l1n1 nfet 1.5 0.15 {n1 pb VSS VSS}}
    {l1n2 nfet 1.5 0.15 {n1 q VSS VSS}}
    {l2n2 nfet 1.5 0.15 {q n1 VSS VSS}}
    {l2n1 nfet 1.5 0.15 {q pa VSS VSS}}
    {pdn nfet 1 0.15 {q enb VSS VSS}}
    {dcn nfet 1.2 0.15 {DEC n1 VSS VSS}}
    {l1p1 pfet 5.4 0.2 {l1m pb VDDA VDDA}}
    {l1p2 pfet 5.4 0.2 {n1 q l1m VDDA}}
    {l2p2 pfet 5.4 0.2 {q n1 l2m VDDA}}
    {l2p1 pfet 5.4 0.2 {l2m pa VDDA VDDA}}
    {dcp pfet 3.3 0.2 {DEC n1 VDDA VDDA}}
    {stn1 nfet 3 0.15 {stn STROBE stnm VSS}}
    {stn2 nfet 3 0.15 {stnm EN VSS VSS}}
    {ckn nfet 6 0.15 {clk stn VSS VSS}}
    {stp1 pfet 4 0.2 {stn STROBE VDDA VDDA}}
    {stp2 pfet 4 0.2 {stn EN VDDA VDDA}}
    {ckp pfet 8 0.2 {clk stn VDDA VDDA}}
} 0 0]
# The hold nodes take the tracks next to the devices, shielded by both supplies from the
# StrongARM's own nodes, and no clock gate lies under them: a femtofarad more from the strobe
# clock on one hold than on the other gave 20 to 80 mV of offset.
lay::finish $box {OUT HOLDA HOLDB STROBE EN DEC VDDA VSS} {A B VDDA VSS xa xb oa ob tail stn OUT pa pb n1 q clk}
save comparator
gds write comparator.gds
quit -noprompt
