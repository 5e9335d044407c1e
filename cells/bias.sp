* Lane bias mirrors

.subckt bias iref nb1 nb2 dbias vdd vss

* input mirror
xin iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ takes the bench's 50 uA, same device as the CTLE reference
xsink pgate iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ 50 uA into the PMOS mirror

* PMOS mirror
xpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 $ 50 uA at about 0.15 V overdrive, long for matching
xp1 nb1 pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 $ 50 uA for the first CTLE stage
xp2 nb2 pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1 $ 50 uA for the second CTLE stage
xp3 dbias pgate vdd vdd sg13_lv_pmos w=3.84u l=1u ng=2 m=1 $ 24 uA for the slicer DACs

* references the cells mirror from
xr1 nb1 nb1 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ reference of the CTLE tails, stage 1
xr2 nb2 nb2 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ reference of the CTLE tails, stage 2
xr3 dbias dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8 $ reference of the DAC units; the slicer's shorter units carry about 6 uA each

* decoupling against clock kickback through the DAC and tail gates
xc1 nb1 vss cap_cmim w=20u l=20u $ 0.6 pF
xc2 nb2 vss cap_cmim w=20u l=20u $ 0.6 pF
xc3 dbias vss cap_cmim w=20u l=20u $ 0.6 pF
xc4 vdd pgate cap_cmim w=10u l=10u $ 0.15 pF holds the PMOS gate to the supply

* wire loads
cw1 nb1 vss 20f $ wire load estimate
cw2 nb2 vss 20f $ wire load estimate
cw3 dbias vss 40f $ wire load estimate, four slicers
.ends bias
