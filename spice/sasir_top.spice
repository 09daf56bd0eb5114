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
.ends
