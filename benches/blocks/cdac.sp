cdac block bench: group capacitances at 1 MHz

xdut topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vsub cdac
vsub vsub 0 0

* drive each top plate, read the current of every bottom plate
vtp topp 0 dc 0 ac 1
vtn topn 0 dc 0 ac 1
vbp0 bp0 0 0
vbp1 bp1 0 0
vbp2 bp2 0 0
vbp3 bp3 0 0
vbp4 bp4 0 0
vbp5 bp5 0 0
vbp6 bp6 0 0
vbp7 bp7 0 0
vbp8 bp8 0 0
vbp9 bp9 0 0
vbp10 bp10 0 0
vbn0 bn0 0 0
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
vbn5 bn5 0 0
vbn6 bn6 0 0
vbn7 bn7 0 0
vbn8 bn8 0 0
vbn9 bn9 0 0
vbn10 bn10 0 0

.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let c9p = mag(i(vbp9))/w
let c0p = mag(i(vbp0))/w
let totp = mag(i(vtp))/w
let c9n = mag(i(vbn9))/w
let c0n = mag(i(vbn0))/w
let totn = mag(i(vtn))/w
let total_p_pf = totp*1e12
let total_n_pf = totn*1e12
let c9_weight_p = c9p/totp
let c0_weight_p = c0p/totp
let c9_weight_n = c9n/totn
let c0_weight_n = c0n/totn
let unit_ff = totp*1e15/1024
echo "total_p_pf = $&total_p_pf"
echo "total_n_pf = $&total_n_pf"
echo "unit_ff = $&unit_ff"
echo "c9_weight_p = $&c9_weight_p"
echo "c0_weight_p = $&c0_weight_p"
echo "c9_weight_n = $&c9_weight_n"
echo "c0_weight_n = $&c0_weight_n"
.endc
.end
