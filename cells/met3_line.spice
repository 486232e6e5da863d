* met3_line: 1 mm of 1 um met3 as ten RC sections
* The sheet resistance and the area and fringe capacitances are the corner's
* own parameters (met3_rsh in ohm/sq, met3_area_af in aF/um2, met3_fringe_af in
* aF/um of edge), so the ladder follows the corner. Fringe counts both edges.
.subckt met3_line a b vss length=1000 width=1
.param rsec = {met3_rsh*length/width/10}
.param csec = {(met3_area_af*length*width + 2*met3_fringe_af*length)*1e-18/10}
R1 a n1 {rsec}
R2 n1 n2 {rsec}
R3 n2 n3 {rsec}
R4 n3 n4 {rsec}
R5 n4 n5 {rsec}
R6 n5 n6 {rsec}
R7 n6 n7 {rsec}
R8 n7 n8 {rsec}
R9 n8 n9 {rsec}
R10 n9 b {rsec}
Ca a vss {csec/2}
C1 n1 vss {csec}
C2 n2 vss {csec}
C3 n3 vss {csec}
C4 n4 vss {csec}
C5 n5 vss {csec}
C6 n6 vss {csec}
C7 n7 vss {csec}
C8 n8 vss {csec}
C9 n9 vss {csec}
Cb b vss {csec/2}
.ends met3_line
