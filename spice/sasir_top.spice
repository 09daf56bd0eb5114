.subckt sasir_top vdd vss in_ip in_qp in_in in_qn out_p out_n clk_ref en ready
* BIAS
xbias vdd vss en vbn vbp sasir_bias

* INPUT FOLLOWERS
xfip vdd vss in_ip fip vbn sasir_follower
xfqp vdd vss in_qp fqp vbn sasir_follower
xfin vdd vss in_in fin vbn sasir_follower
xfqn vdd vss in_qn fqn vbn sasir_follower

* POLYPHASE CORE
xppf fip fqp fin fqn oip oqp oin oqn g0 g1 g2 g3 vss sasir_ppf

* SUMMING PAIRS
xsum vdd vss oip oin oqp oqn out_p out_n vbp sasir_sum

* TUNING LOOP
xtune vdd vss fip fqp fin fqn g0 g1 g2 g3 vtune s phi1 phi2 e1 e2 e3 clkok more less vbn vbp sasir_tune
xwindow vdd vss vtune s vbn vbp up dn sasir_window
xctrl vdd vss clk_ref en clkok up dn more less phi1 phi2 e1 e2 e3 ready sasir_ctrl

* WIRE LOADS, ESTIMATED
* Metal2 at 0.12 fF/um (0.5 um line, area, fringe and one neighbour), over
* the routes from the loop to the core (150 um), within the loop (120 um) and
* from each follower to the core and the sense resistors (300 um).
cwg0 g0 vss 18f  ; estimate, bus from the loop to the core
cwg1 g1 vss 18f  ; estimate, bus from the loop to the core
cwg2 g2 vss 18f  ; estimate, bus from the loop to the core
cwg3 g3 vss 18f  ; estimate, bus from the loop to the core
cwvtune vtune vss 15f  ; estimate, filter to switches and window
cws s vss 15f  ; estimate, sense node to A2 and window
cwfip fip vss 36f  ; estimate, follower to core and sense resistor
cwfqp fqp vss 36f  ; estimate, follower to core and sense resistor
cwfin fin vss 36f  ; estimate, follower to core and sense resistor
cwfqn fqn vss 36f  ; estimate, follower to core and sense resistor
.ends
