.subckt slicer_bank CLK DP DN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDL VSS

* CLOCK SPINE
* Wire estimate: 16 segments of 0.24 Ohm and 54 fF, sized so that CLK measures 1.00 pF with the slicers running.
rw0 CLK ck0 0.24
rw1 ck0 ck1 0.24
rw2 ck1 ck2 0.24
rw3 ck2 ck3 0.24
rw4 ck3 ck4 0.24
rw5 ck4 ck5 0.24
rw6 ck5 ck6 0.24
rw7 ck6 ck7 0.24
rw8 ck7 ck8 0.24
rw9 ck8 ck9 0.24
rw10 ck9 ck10 0.24
rw11 ck10 ck11 0.24
rw12 ck11 ck12 0.24
rw13 ck12 ck13 0.24
rw14 ck13 ck14 0.24
rw15 ck14 ck15 0.24
cw_ck0 ck0 VSS 54f
cw_ck1 ck1 VSS 54f
cw_ck2 ck2 VSS 54f
cw_ck3 ck3 VSS 54f
cw_ck4 ck4 VSS 54f
cw_ck5 ck5 VSS 54f
cw_ck6 ck6 VSS 54f
cw_ck7 ck7 VSS 54f
cw_ck8 ck8 VSS 54f
cw_ck9 ck9 VSS 54f
cw_ck10 ck10 VSS 54f
cw_ck11 ck11 VSS 54f
cw_ck12 ck12 VSS 54f
cw_ck13 ck13 VSS 54f
cw_ck14 ck14 VSS 54f
cw_ck15 ck15 VSS 54f

* SLICERS
xs0 ck0 DP DN Q0 VDDL VSS slicer
xs1 ck1 DP DN Q1 VDDL VSS slicer
xs2 ck2 DP DN Q2 VDDL VSS slicer
xs3 ck3 DP DN Q3 VDDL VSS slicer
xs4 ck4 DP DN Q4 VDDL VSS slicer
xs5 ck5 DP DN Q5 VDDL VSS slicer
xs6 ck6 DP DN Q6 VDDL VSS slicer
xs7 ck7 DP DN Q7 VDDL VSS slicer
xs8 ck8 DP DN Q8 VDDL VSS slicer
xs9 ck9 DP DN Q9 VDDL VSS slicer
xs10 ck10 DP DN Q10 VDDL VSS slicer
xs11 ck11 DP DN Q11 VDDL VSS slicer
xs12 ck12 DP DN Q12 VDDL VSS slicer
xs13 ck13 DP DN Q13 VDDL VSS slicer
xs14 ck14 DP DN Q14 VDDL VSS slicer
xs15 ck15 DP DN Q15 VDDL VSS slicer
.ends slicer_bank
