* CMOS phase interpolator, 128 codes, registered thermometer legs

.subckt pi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 rclk out vdd vss

* logic gates of the decoder
.subckt pi_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; twice the nmos for a mid-rail trip point
.ends pi_inv

.subckt pi_nor2 a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmpa ya a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpb y b ya vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
.ends pi_nor2

.subckt pi_nor3 a b c y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmpa ya a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; stack of three, sized up
xmpb yb b ya vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; stack of three, sized up
xmpc y c yb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; stack of three, sized up
.ends pi_nor3

.subckt pi_nand2 a b y vdd vss
xmna ya a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmnb y b ya vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
.ends pi_nand2

.subckt pi_nand3 a b c y vdd vss
xmna ya a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  ; stack of three, sized up
xmnb yb b ya vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  ; stack of three, sized up
xmnc y c yb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  ; stack of three, sized up
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xmpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
.ends pi_nand3

* y is not (a or (b and c))
.subckt pi_aoi21 a b c y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; single device to ground
xmnb yb b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmnc y c yb vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpa y a ya vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpb ya b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpc ya c vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
.ends pi_aoi21

* y is not (a and (b or c))
.subckt pi_oai21 a b c y vdd vss
xmna y a ya vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmnb ya b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmnc ya c vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; single device to the supply
xmpb yb b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
xmpc y c yb vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; stack of two, sized up
.ends pi_oai21

* y is a xor s, through a transmission-gate select
.subckt pi_xor a s s_n y vdd vss
xmian a_n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmiap a_n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xmtan y_n a_n s_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; passes a_n while s is low
xmtap y_n a_n s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; passes a_n while s is low
xmtbn y_n a s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; passes a while s is high
xmtbp y_n a s_n vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; passes a while s is high
xmon y y_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  ; restores the level, drives the predecoder
xmop y y_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1  ; restores the level, drives the predecoder
.ends pi_xor

* one inverter of the code pins' hold delay
.subckt pi_dly a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; minimum, for delay
xmp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; minimum, for delay
.ends pi_dly

* positive-edge master-slave flop, transmission gates and full feedback
* Both outputs come from inverters, because the clock kicks the slave's pass-gate node and the legs
* would carry that kick into the mixing node.
.subckt pi_flop d q qn ckp ckn vdd vss
xmmin m ckn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; master open while rclk is low
xmmip m ckp d vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; master open while rclk is low
xmmfn m ckp mf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; feedback closes while rclk is high
xmmfp m ckn mf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  ; feedback closes while rclk is high
xmman mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; drives the slave gate and the keeper
xmmap mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; drives the slave gate and the keeper
xmmkn mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; keeper, minimum
xmmkp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; keeper, minimum
xmsin s ckp mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; slave open while rclk is high
xmsip s ckn mb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; slave open while rclk is high
xmsfn s ckn qn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; feedback closes while rclk is low
xmsfp s ckp qn vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; feedback closes while rclk is low
xmsan q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; drives two leg enables
xmsap q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; drives two leg enables
xmskn qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; drives two leg enables and closes the loop
xmskp qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; drives two leg enables and closes the loop
.ends pi_flop

* tristate inverter of the phase select
.subckt pi_tri a en en_n y vdd vss
xmpi yp a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1  ; full swing into the gates of 32 legs at slow
xmpe y en_n yp vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1  ; matched to the input device
xmne y en yn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; matched to the input device
xmni yn a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; full swing into the gates of 32 legs at slow
.ends pi_tri

* one unit leg, steered to the odd phase while sel is high
* The long enable devices set the leg current, so the input devices stay small and the phase lines
* light.
.subckt pi_leg even odd sel sel_n mix vdd vss
xmepi ep even vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  ; switch, well above the enable's current
xmepe mix sel ep vdd sg13_lv_pmos w=0.34u l=0.7u ng=1 m=1  ; unit pull-up current, about 20 uA
xmene mix sel_n en vss sg13_lv_nmos w=0.15u l=0.7u ng=1 m=1  ; unit pull-down current, about 20 uA
xmeni en even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; switch, well above the enable's current
xmopi op odd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1  ; switch, well above the enable's current
xmope mix sel_n op vdd sg13_lv_pmos w=0.34u l=0.7u ng=1 m=1  ; unit pull-up current, about 20 uA
xmone mix sel on vss sg13_lv_nmos w=0.15u l=0.7u ng=1 m=1  ; unit pull-down current, about 20 uA
xmoni on odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; switch, well above the enable's current
.ends pi_leg

* buffer the four phases
xmb0n b0 ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives one select gate
xmb0p b0 ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; drives one select gate
xmb90n b90 ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives one select gate
xmb90p b90 ck90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; drives one select gate
xmb180n b180 ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives one select gate
xmb180p b180 ck180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; drives one select gate
xmb270n b270 ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives one select gate
xmb270p b270 ck270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; drives one select gate

* buffer the register clock
xmrk1n rk1 rclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; fan-out of five into ckp, still light on the divider
xmrk1p rk1 rclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; fan-out of five into ckp, still light on the divider
xmckpn ckp rk1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1  ; 136 gates of 34 flops, register clock within 270 ps of rclk at slow
xmckpp ckp rk1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1  ; 136 gates of 34 flops, register clock within 270 ps of rclk at slow
xmcknn ckn ckp vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1  ; 136 gates of 34 flops, register clock within 270 ps of rclk at slow
xmcknp ckn ckp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1  ; 136 gates of 34 flops, register clock within 270 ps of rclk at slow

* delay the code pins
* The register's clock arrives 150 to 270 ps after rclk, and a logic flop on clk250 can change a pin
* 100 ps after it. Four inverters on each pin keep the register's hold time negative at every
* corner, at about 150 ps of its 4 ns of setup.
xh0a c0 ch0a vdd vss pi_dly
xh0b ch0a ch0b vdd vss pi_dly
xh0c ch0b ch0c vdd vss pi_dly
xh0d ch0c cd0 vdd vss pi_dly
xh1a c1 ch1a vdd vss pi_dly
xh1b ch1a ch1b vdd vss pi_dly
xh1c ch1b ch1c vdd vss pi_dly
xh1d ch1c cd1 vdd vss pi_dly
xh2a c2 ch2a vdd vss pi_dly
xh2b ch2a ch2b vdd vss pi_dly
xh2c ch2b ch2c vdd vss pi_dly
xh2d ch2c cd2 vdd vss pi_dly
xh3a c3 ch3a vdd vss pi_dly
xh3b ch3a ch3b vdd vss pi_dly
xh3c ch3b ch3c vdd vss pi_dly
xh3d ch3c cd3 vdd vss pi_dly
xh4a c4 ch4a vdd vss pi_dly
xh4b ch4a ch4b vdd vss pi_dly
xh4c ch4b ch4c vdd vss pi_dly
xh4d ch4c cd4 vdd vss pi_dly
xh5a c5 ch5a vdd vss pi_dly
xh5b ch5a ch5b vdd vss pi_dly
xh5c ch5b ch5c vdd vss pi_dly
xh5d ch5c cd5 vdd vss pi_dly
xh6a c6 ch6a vdd vss pi_dly
xh6b ch6a ch6b vdd vss pi_dly
xh6c ch6b ch6c vdd vss pi_dly
xh6d ch6c cd6 vdd vss pi_dly

* fold the fine code in odd quadrants
xc5n cd5 c5_n vdd vss pi_inv
xf0 cd0 cd5 c5_n fine0 vdd vss pi_xor
xf1 cd1 cd5 c5_n fine1 vdd vss pi_xor
xf2 cd2 cd5 c5_n fine2 vdd vss pi_xor
xf3 cd3 cd5 c5_n fine3 vdd vss pi_xor
xf4 cd4 cd5 c5_n fine4 vdd vss pi_xor

* predecode the upper and lower fine bits
xha1 fine4 fine3 ha1_n vdd vss pi_nor2
xha1i ha1_n ha1 vdd vss pi_inv
xha2i fine4 ha2_n vdd vss pi_inv
xha2b ha2_n ha2 vdd vss pi_inv
xha3 fine4 fine3 ha3_n vdd vss pi_nand2
xha3i ha3_n ha3 vdd vss pi_inv
xlb1 fine2 fine1 fine0 lb1_n vdd vss pi_nor3
xlb1i lb1_n lb1 vdd vss pi_inv
xlb2 fine2 fine1 lb2_n vdd vss pi_nor2
xlb2i lb2_n lb2 vdd vss pi_inv
xlb3 fine2 fine1 fine0 lb3_n vdd vss pi_aoi21
xlb3i lb3_n lb3 vdd vss pi_inv
xlb5 fine2 fine1 fine0 lb5_n vdd vss pi_oai21
xlb5i lb5_n lb5 vdd vss pi_inv
xlb6 fine2 fine1 lb6_n vdd vss pi_nand2
xlb6i lb6_n lb6 vdd vss pi_inv
xlb7 fine2 fine1 fine0 lb7_n vdd vss pi_nand3
xlb7i lb7_n lb7 vdd vss pi_inv

* decode the thermometer, inverted
xt1 ha1 lb1 tb1 vdd vss pi_nor2
xt2 ha1 lb2 tb2 vdd vss pi_nor2
xt3 ha1 lb3 tb3 vdd vss pi_nor2
xt4 ha1 fine2 tb4 vdd vss pi_nor2
xt5 ha1 lb5 tb5 vdd vss pi_nor2
xt6 ha1 lb6 tb6 vdd vss pi_nor2
xt7 ha1 lb7 tb7 vdd vss pi_nor2
* tb8 is ha1_n
xt9 ha2 ha1 lb1 tb9 vdd vss pi_aoi21
xt10 ha2 ha1 lb2 tb10 vdd vss pi_aoi21
xt11 ha2 ha1 lb3 tb11 vdd vss pi_aoi21
xt12 ha2 ha1 fine2 tb12 vdd vss pi_aoi21
xt13 ha2 ha1 lb5 tb13 vdd vss pi_aoi21
xt14 ha2 ha1 lb6 tb14 vdd vss pi_aoi21
xt15 ha2 ha1 lb7 tb15 vdd vss pi_aoi21
* tb16 is ha2_n
xt17 ha3 ha2 lb1 tb17 vdd vss pi_aoi21
xt18 ha3 ha2 lb2 tb18 vdd vss pi_aoi21
xt19 ha3 ha2 lb3 tb19 vdd vss pi_aoi21
xt20 ha3 ha2 fine2 tb20 vdd vss pi_aoi21
xt21 ha3 ha2 lb5 tb21 vdd vss pi_aoi21
xt22 ha3 ha2 lb6 tb22 vdd vss pi_aoi21
xt23 ha3 ha2 lb7 tb23 vdd vss pi_aoi21
* tb24 is ha3_n
xt25 ha3 lb1 tb25 vdd vss pi_nand2
xt26 ha3 lb2 tb26 vdd vss pi_nand2
xt27 ha3 lb3 tb27 vdd vss pi_nand2
xt28 ha3 fine2 tb28 vdd vss pi_nand2
xt29 ha3 lb5 tb29 vdd vss pi_nand2
xt30 ha3 lb6 tb30 vdd vss pi_nand2
xt31 ha3 lb7 tb31 vdd vss pi_nand2

* select the phases, ck180 in quadrants 1 and 2, ck270 in quadrants 2 and 3
xesel cd6 cd5 c5_n esel_d vdd vss pi_xor
xosel1 cd6 c6_n vdd vss pi_inv
xosel2 c6_n osel_d vdd vss pi_inv

* register every enable on the rising edge of rclk
xr1 tb1 seln1 sel1 ckp ckn vdd vss pi_flop
xr2 tb2 seln2 sel2 ckp ckn vdd vss pi_flop
xr3 tb3 seln3 sel3 ckp ckn vdd vss pi_flop
xr4 tb4 seln4 sel4 ckp ckn vdd vss pi_flop
xr5 tb5 seln5 sel5 ckp ckn vdd vss pi_flop
xr6 tb6 seln6 sel6 ckp ckn vdd vss pi_flop
xr7 tb7 seln7 sel7 ckp ckn vdd vss pi_flop
xr8 ha1_n seln8 sel8 ckp ckn vdd vss pi_flop
xr9 tb9 seln9 sel9 ckp ckn vdd vss pi_flop
xr10 tb10 seln10 sel10 ckp ckn vdd vss pi_flop
xr11 tb11 seln11 sel11 ckp ckn vdd vss pi_flop
xr12 tb12 seln12 sel12 ckp ckn vdd vss pi_flop
xr13 tb13 seln13 sel13 ckp ckn vdd vss pi_flop
xr14 tb14 seln14 sel14 ckp ckn vdd vss pi_flop
xr15 tb15 seln15 sel15 ckp ckn vdd vss pi_flop
xr16 ha2_n seln16 sel16 ckp ckn vdd vss pi_flop
xr17 tb17 seln17 sel17 ckp ckn vdd vss pi_flop
xr18 tb18 seln18 sel18 ckp ckn vdd vss pi_flop
xr19 tb19 seln19 sel19 ckp ckn vdd vss pi_flop
xr20 tb20 seln20 sel20 ckp ckn vdd vss pi_flop
xr21 tb21 seln21 sel21 ckp ckn vdd vss pi_flop
xr22 tb22 seln22 sel22 ckp ckn vdd vss pi_flop
xr23 tb23 seln23 sel23 ckp ckn vdd vss pi_flop
xr24 ha3_n seln24 sel24 ckp ckn vdd vss pi_flop
xr25 tb25 seln25 sel25 ckp ckn vdd vss pi_flop
xr26 tb26 seln26 sel26 ckp ckn vdd vss pi_flop
xr27 tb27 seln27 sel27 ckp ckn vdd vss pi_flop
xr28 tb28 seln28 sel28 ckp ckn vdd vss pi_flop
xr29 tb29 seln29 sel29 ckp ckn vdd vss pi_flop
xr30 tb30 seln30 sel30 ckp ckn vdd vss pi_flop
xr31 tb31 seln31 sel31 ckp ckn vdd vss pi_flop
xr32 c5_n seln32 sel32 ckp ckn vdd vss pi_flop
xresel esel_d esel esel_n ckp ckn vdd vss pi_flop
xrosel osel_d osel osel_n ckp ckn vdd vss pi_flop

* pick the even and odd phases
xmux0 b0 esel_n esel even vdd vss pi_tri
xmux180 b180 esel esel_n even vdd vss pi_tri
xmux90 b90 osel_n osel odd vdd vss pi_tri
xmux270 b270 osel osel_n odd vdd vss pi_tri

* weight the two phases into the mixing node
xleg1 even odd sel1 seln1 mix vdd vss pi_leg
xleg2 even odd sel2 seln2 mix vdd vss pi_leg
xleg3 even odd sel3 seln3 mix vdd vss pi_leg
xleg4 even odd sel4 seln4 mix vdd vss pi_leg
xleg5 even odd sel5 seln5 mix vdd vss pi_leg
xleg6 even odd sel6 seln6 mix vdd vss pi_leg
xleg7 even odd sel7 seln7 mix vdd vss pi_leg
xleg8 even odd sel8 seln8 mix vdd vss pi_leg
xleg9 even odd sel9 seln9 mix vdd vss pi_leg
xleg10 even odd sel10 seln10 mix vdd vss pi_leg
xleg11 even odd sel11 seln11 mix vdd vss pi_leg
xleg12 even odd sel12 seln12 mix vdd vss pi_leg
xleg13 even odd sel13 seln13 mix vdd vss pi_leg
xleg14 even odd sel14 seln14 mix vdd vss pi_leg
xleg15 even odd sel15 seln15 mix vdd vss pi_leg
xleg16 even odd sel16 seln16 mix vdd vss pi_leg
xleg17 even odd sel17 seln17 mix vdd vss pi_leg
xleg18 even odd sel18 seln18 mix vdd vss pi_leg
xleg19 even odd sel19 seln19 mix vdd vss pi_leg
xleg20 even odd sel20 seln20 mix vdd vss pi_leg
xleg21 even odd sel21 seln21 mix vdd vss pi_leg
xleg22 even odd sel22 seln22 mix vdd vss pi_leg
xleg23 even odd sel23 seln23 mix vdd vss pi_leg
xleg24 even odd sel24 seln24 mix vdd vss pi_leg
xleg25 even odd sel25 seln25 mix vdd vss pi_leg
xleg26 even odd sel26 seln26 mix vdd vss pi_leg
xleg27 even odd sel27 seln27 mix vdd vss pi_leg
xleg28 even odd sel28 seln28 mix vdd vss pi_leg
xleg29 even odd sel29 seln29 mix vdd vss pi_leg
xleg30 even odd sel30 seln30 mix vdd vss pi_leg
xleg31 even odd sel31 seln31 mix vdd vss pi_leg
xleg32 even odd sel32 seln32 mix vdd vss pi_leg

* The mixing node must take longer than the 250 ps phase spacing to cross, or the output follows
* the earlier phase alone and the steps bunch in the middle of each quadrant.
xcmix mix vss cap_cmim w=6.3u l=6.3u  ; about 60 fF

* Pull the mixing node toward the output trip point. Without it the node never reaches a rail,
* its mean drifts for several cycles after a code step, and the step reads wrong.
xrmix mix mid vss rppd w=0.5u l=3.3u b=0  ; about 1.7 kohm, forgets the last cycle in about 200 ps
xmmidn mid mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; twice the first output stage, holds mid against the resistor
xmmidp mid mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; twice the first output stage, holds mid against the resistor

* square up the output
xmo1n sharp1 mix vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; light load on the mixing node
xmo1p sharp1 mix vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; light load on the mixing node
xmo2n sharp2 sharp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; fan-out of two
xmo2p sharp2 sharp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; fan-out of two
xmo3n out sharp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives the clock buffer input
xmo3p out sharp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1  ; drives the clock buffer input

* wire loads
cweven even vss 20f $ wire load estimate, even phase along 32 legs
cwodd odd vss 20f $ wire load estimate, odd phase along 32 legs
cwmix mix vss 10f $ wire load estimate, mixing node along 32 legs
cwckp ckp vss 15f $ wire load estimate, register clock along 34 flops
cwckn ckn vss 15f $ wire load estimate, register clock along 34 flops

.ends pi
