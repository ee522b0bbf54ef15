.subckt rx_term inp inn vcm vdd vss

* LEGS
* Each leg is four wide strips in parallel. The heads of a 5.73 um strip add
* 59 ohm at tt whatever its length, so one strip cannot reach 50 ohm.
xlegp inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4 $ four strips of 59 ohm heads and 141 ohm body, 50 ohm at tt
xlegn inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4 $ four strips of 59 ohm heads and 141 ohm body, 50 ohm at tt

* CENTRE TAP
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF, returns common-mode pad current to vss

.ends rx_term
