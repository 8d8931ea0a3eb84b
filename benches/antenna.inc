.subckt antenna rfp rfn emf_pp=1 freq=915e6

* Tunes out the 259 fF that bh_rect shows at the pins at tt, 4.2 Vpp and
* 40 uA. The part is fixed across corners, so the bench sets the drive for each
* corner.
.param lmatch=116n
.param rloss={2*3.14159265*915e6*lmatch/30}

* SOURCE HALVES
vpos srcp mid sin(0 {emf_pp/4} {freq} 0 0 0)
vneg mid srcn sin(0 {emf_pp/4} {freq} 0 0 0)

* The centre floats on 10 MegOhm, so the rectifier sets its own common mode.
rmid mid 0 10meg

* ANTENNA RESISTANCE
rantp srcp ap 50
rantn srcn an 50

* MATCHING INDUCTOR, Q OF 30
lmp ap bp {lmatch/2}
rlmp bp rfp {rloss/2}
lmn an bn {lmatch/2}
rlmn bn rfn {rloss/2}

.ends antenna
