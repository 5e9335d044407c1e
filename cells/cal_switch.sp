* Calibration short switch
.subckt cal_switch inp inn cal vdd vss

* Local complement of cal
xmninv calb cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  $ closes the switch in 0.3 ns at slow
xmpinv calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  $ cal is static, so near minimum size

* Transmission gate
* The PMOS sets the on resistance because at the 0.85 V common mode the NMOS has only 0.35 V of gate drive.
xmpass inp calb inn vdd sg13_lv_pmos w=112u l=0.13u ng=16 m=1  $ 52 ohm at slow with the tap at 0.81 V
xmnpass inp cal inn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  $ conducts only with the common mode low, as at power-up

* wire loads
cwp inp vss 3f $ wire load estimate
cwn inn vss 3f $ wire load estimate

.ends cal_switch
