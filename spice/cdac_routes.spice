* Routes of cdac that the array's layout does not hold: top-plate runs to the
* comparator and topswitch, and bottom-plate routes to the switches

.subckt cdac_routes topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vsub

* top-plate runs
* Each half's top plate leaves the array's top edge near its centre and runs about
* 55 um in metal4 to the comparator and topswitch between the halves, at about
* 0.08 fF/um plus the landing vias. The two runs must stay equal, since 35 fF
* between them is about 1 LSB of offset.
cwtopp topp vsub 8f
cwtopn topn vsub 8f

* bottom-plate routes, about 5 fF each from the array's edge to the switch
* C0, C2 and C4 to C9 leave at the bottom edge, away from the top-plate run, and
* couple nothing into it. A coupling of the same size on every group does not scale
* with weight and adds up at the major carries: 0.2 fF on each of C0 to C8 moved the
* DNL at code 512 by about -0.5 LSB. C1, C3 and the terminating unit leave at the top
* edge, 3.7 um from the top-plate run, and take 0.05 fF each.
cwbp0 bp0 vsub 5f
cwbn0 bn0 vsub 5f
cwbp1 bp1 vsub 5f
ccbp1 bp1 topp 0.05f
cwbn1 bn1 vsub 5f
ccbn1 bn1 topn 0.05f
cwbp2 bp2 vsub 5f
cwbn2 bn2 vsub 5f
cwbp3 bp3 vsub 5f
ccbp3 bp3 topp 0.05f
cwbn3 bn3 vsub 5f
ccbn3 bn3 topn 0.05f
cwbp4 bp4 vsub 5f
cwbn4 bn4 vsub 5f
cwbp5 bp5 vsub 5f
cwbn5 bn5 vsub 5f
cwbp6 bp6 vsub 5f
cwbn6 bn6 vsub 5f
cwbp7 bp7 vsub 5f
cwbn7 bn7 vsub 5f
cwbp8 bp8 vsub 5f
cwbn8 bn8 vsub 5f
cwbp9 bp9 vsub 5f
cwbn9 bn9 vsub 5f
cwbp10 bp10 vsub 5f
ccbp10 bp10 topp 0.05f
cwbn10 bn10 vsub 5f
ccbn10 bn10 topn 0.05f

.ends cdac_routes
