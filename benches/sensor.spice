* Bonded MEMS pressure die

* Cx is 5 pF plus 1 fF/mTorr; a deck passes the die's capacitance as cx,
* and may pass another stray on SENSE as cps.
* The bond wire carries EXC from the pad, whose 2 pF sits on the chip side.
.subckt sensor EXC SENSE cx=5p cps=10p
Cpad EXC 0 2p
Lbond EXC wire 1n
Rbond wire die 0.1
Cdie die SENSE {cx}
Cps SENSE 0 {cps}
.ends sensor
