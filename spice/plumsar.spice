* plumsar top level: 10-bit 1 MS/s differential SAR ADC macro

.include cdac_routes.spice

.subckt plumsar vinp vinn vref vdda vssa vddd vssd clk rst_n start range
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done

* substrate: one node under every NMOS and every logic cell
* Taps every 15 um of both grounds, about 200 of each at 1 kohm, give about 5 ohm to each ground.
rsuba vsub vssa 5
rsubd vsub vssd 5

* decoupling
* About 100 pF on vdda and 55 pF on vddd. The 6 ohm in series damps each bank
* against the 1 nH package (Z0 3 to 4 ohm), so supply steps settle without ringing.
xdecapa vssa vdda_dc vssa vsub sky130_fd_pr__nfet_01v8 w=20 l=20
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30
rdecapa vdda vdda_dc 6
xdecapd vssd vsub vddd_dc vddd_dc sky130_fd_sc_hd__decap_12 m=1000
rdecapd vddd vddd_dc 6
* 18 pF of MIM on vref. The first trial draws about 1.4 pC, a 76 mV dip on the
* bank alone, and the 50 ohm source restores vref within the trial (tau 0.9 ns).
xdecapr vref_dc vssa sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=10
rdecapr vref vref_dc 1

* SAR logic on vddd, routed, with its substrate taps on vssd
xlogic clk cmp_en comp data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ done range rst_n s0 s10 s1 s2 s3 s4 s5 s6 s7 s8 s9 start trkt
+ un0 un10 un1 un2 un3 un4 un5 un6 un7 un8 un9
+ up0 up10 up1 up2 up3 up4 up5 up6 up7 up8 up9 vssd vddd sar_logic
* select lines run about 100 um from the logic to the switch drivers
cws10 s10 vsub 8f
cwup10 up10 vsub 8f
cwun10 un10 vsub 8f
cws9 s9 vsub 8f
cwup9 up9 vsub 8f
cwun9 un9 vsub 8f
cws8 s8 vsub 8f
cwup8 up8 vsub 8f
cwun8 un8 vsub 8f
cws7 s7 vsub 8f
cwup7 up7 vsub 8f
cwun7 un7 vsub 8f
cws6 s6 vsub 8f
cwup6 up6 vsub 8f
cwun6 un6 vsub 8f
cws5 s5 vsub 8f
cwup5 up5 vsub 8f
cwun5 un5 vsub 8f
cws4 s4 vsub 8f
cwup4 up4 vsub 8f
cwun4 un4 vsub 8f
cws3 s3 vsub 8f
cwup3 up3 vsub 8f
cwun3 un3 vsub 8f
cws2 s2 vsub 8f
cwup2 up2 vsub 8f
cwun2 un2 vsub 8f
cws1 s1 vsub 8f
cwup1 up1 vsub 8f
cwun1 un1 vsub 8f
cws0 s0 vsub 8f
cwup0 up0 vsub 8f
cwun0 un0 vsub 8f
cwclk clk vsub 40f
cwtrkt trkt vsub 8f
cwcmpen cmp_en vsub 8f

* clocks on vdda
xphases clk cmp_en trkt clkc trka vdda vssa vsub phases
cwclkc clkc vsub 15f
cwtrka trka vsub 15f

* capacitor DAC, drawn, with the estimated routes outside the array
xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vsub cdac
xcdacroutes topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vsub cdac_routes

* bottom-plate switches, sized by group weight
xswp10 vinp vref bp10 s10 up10 vdda vssa vsub bitswitch_1
xswn10 vinn vref bn10 s10 un10 vdda vssa vsub bitswitch_1
xswp9 vinp vref bp9 s9 up9 vdda vssa vsub bitswitch_512
xswn9 vinn vref bn9 s9 un9 vdda vssa vsub bitswitch_512
xswp8 vinp vref bp8 s8 up8 vdda vssa vsub bitswitch_256
xswn8 vinn vref bn8 s8 un8 vdda vssa vsub bitswitch_256
xswp7 vinp vref bp7 s7 up7 vdda vssa vsub bitswitch_128
xswn7 vinn vref bn7 s7 un7 vdda vssa vsub bitswitch_128
xswp6 vinp vref bp6 s6 up6 vdda vssa vsub bitswitch_64
xswn6 vinn vref bn6 s6 un6 vdda vssa vsub bitswitch_64
xswp5 vinp vref bp5 s5 up5 vdda vssa vsub bitswitch_32
xswn5 vinn vref bn5 s5 un5 vdda vssa vsub bitswitch_32
xswp4 vinp vref bp4 s4 up4 vdda vssa vsub bitswitch_16
xswn4 vinn vref bn4 s4 un4 vdda vssa vsub bitswitch_16
xswp3 vinp vref bp3 s3 up3 vdda vssa vsub bitswitch_8
xswn3 vinn vref bn3 s3 un3 vdda vssa vsub bitswitch_8
xswp2 vinp vref bp2 s2 up2 vdda vssa vsub bitswitch_4
xswn2 vinn vref bn2 s2 un2 vdda vssa vsub bitswitch_4
xswp1 vinp vref bp1 s1 up1 vdda vssa vsub bitswitch_2
xswn1 vinn vref bn1 s1 un1 vdda vssa vsub bitswitch_2
xswp0 vinp vref bp0 s0 up0 vdda vssa vsub bitswitch_1
xswn0 vinn vref bn0 s0 un0 vdda vssa vsub bitswitch_1
* input and reference runs past all eleven switches of a half
cwvinp vinp vsub 60f
cwvinn vinn vsub 60f
cwvref vref vsub 80f

* top-plate switch
xtopswitch topp topn vref trka vdda vssa vsub topswitch

* comparator
xcomparator topp topn clkc comp vdda vssa vsub comparator
cwcomp comp vsub 5f

.ends plumsar
