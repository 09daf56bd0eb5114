.subckt sasir_loopamp vdd vss inp inn out vbp e1b e2b e3b
* TEMPERATURE-PROPORTIONAL REFERENCE
* xmb carries the current that puts U_T ln 4 across xrd, and xms takes a flat
* part off it, so the bias rises faster than absolute temperature. A1's gm then
* rises with temperature while the triode's beta falls, and the crossover holds.
xmr ref vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half unit, 2.5 uA
xma ref ref vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; weak inversion at 2.5 uA
xmb bias ref deg vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; four times xma
xrd deg vss vss rppd w=1u l=77u ; 20 kohm, about 2.9 uA at 27 C
xms bias vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.75 uA, flat over temperature

* CODE-SWITCHED DIODE
* The diode widens as the code adds triode width, so A1's gm falls as the
* triode's gain rises. The steps are not the triode's factor of two, because
* the triode gains less at the high vtune of code 1 and less than twice at code 3.
xmd0 bias bias vdd vdd sg13_lv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; code 0, tail 27 uA at 27 C
xmd1 bias bias sd1 vdd sg13_lv_pmos w=1.3u l=2u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; from code 1, tail 18 uA
xms1 sd1 e1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xmd2 bias bias sd2 vdd sg13_lv_pmos w=5.4u l=2u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u ; from code 2, tail 7.2 uA
xms2 sd2 e2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xmd3 bias bias sd3 vdd sg13_lv_pmos w=6.8u l=2u ng=2 as=2.312p ad=1.292p ps=14.96u pd=7.56u ; code 3, tail 4.2 uA
xms3 sd3 e3b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* TAIL
xm5 tail bias vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; saturated at code 0 and 1.08 V

* INPUT PAIR
xm1 d1 inn tail tail sg13_lv_pmos w=400u l=2.5u ng=50 as=78.4p ad=76p ps=435.6u pd=419u ; 1000 um2 for 0.1 mV sigma, weak inversion at 25 uA
xm2 x inp tail tail sg13_lv_pmos w=400u l=2.5u ng=50 as=78.4p ad=76p ps=435.6u pd=419u ; 1000 um2 for 0.1 mV sigma, weak inversion at 25 uA

* MIRROR LOAD
xm3a d1 d1 n31 vss sg13_lv_nmos w=30u l=10u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; narrow top keeps its margin
xm3b n31 d1 n32 vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm3c n32 d1 vss vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm4a x d1 n41 vss sg13_lv_nmos w=30u l=10u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; narrow top keeps its margin
xm4b n41 d1 n42 vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm4c n42 d1 vss vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset

* OUTPUT STAGE
xm6 out x vss vss sg13_lv_nmos w=72u l=10u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; L as the load, offset near zero at 0.8 V out
xm7 out bias vdd vdd sg13_lv_pmos w=128u l=2u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u ; four times the tail, so x stays on d1

* COMPENSATION
xrz x c vss rppd w=2u l=230u ; 30 kohm, left-half-plane zero
xcc c out cap_cmim w=80u l=80u ; 9.6 pF, output pole well above the crossover
.ends
