* CMOS phase interpolator, 128 codes

.subckt pi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 out vdd vss

* buffer the four phases
xmbn0 buf0 ck0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; small load on the clock source
xmbp0 buf0 ck0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; matched to the nmos for equal edges
xmbn90 buf90 ck90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; small load on the clock source
xmbp90 buf90 ck90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; matched to the nmos for equal edges
xmbn180 buf180 ck180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; small load on the clock source
xmbp180 buf180 ck180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; matched to the nmos for equal edges
xmbn270 buf270 ck270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; small load on the clock source
xmbp270 buf270 ck270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; matched to the nmos for equal edges

* invert the code bits
xminc0 c0_n c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc0 c0_n c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc1 c1_n c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc1 c1_n c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc2 c2_n c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc2 c2_n c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc3 c3_n c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc3 c3_n c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc4 c4_n c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc4 c4_n c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc5 c5_n c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc5 c5_n c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive
xminc6 c6_n c6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; static level, minimum drive
xmipc6 c6_n c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; static level, minimum drive

* steer each binary group to the odd phase when its bit differs from c5
xmxsteer0n1 steer0_x c0 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer0p1 steer0_x c0 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer0n0 steer0_x c0_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer0p0 steer0_x c0_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer0an steer0 steer0_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer0ap steer0 steer0_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer0bn steer0_n steer0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer0bp steer0_n steer0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer1n1 steer1_x c1 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer1p1 steer1_x c1 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer1n0 steer1_x c1_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer1p0 steer1_x c1_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer1an steer1 steer1_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer1ap steer1 steer1_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer1bn steer1_n steer1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer1bp steer1_n steer1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer2n1 steer2_x c2 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer2p1 steer2_x c2 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer2n0 steer2_x c2_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer2p0 steer2_x c2_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer2an steer2 steer2_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer2ap steer2 steer2_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer2bn steer2_n steer2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer2bp steer2_n steer2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer3n1 steer3_x c3 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer3p1 steer3_x c3 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer3n0 steer3_x c3_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer3p0 steer3_x c3_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer3an steer3 steer3_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer3ap steer3 steer3_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer3bn steer3_n steer3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer3bp steer3_n steer3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer4n1 steer4_x c4 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer4p1 steer4_x c4 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsteer4n0 steer4_x c4_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer4p0 steer4_x c4_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsteer4an steer4 steer4_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer4ap steer4 steer4_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsteer4bn steer4_n steer4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsteer4bp steer4_n steer4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback

* select the even phase, ck180 in quadrants 1 and 2
xmxsel_evenn1 sel_even_x c6 c5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsel_evenp1 sel_even_x c6 c5_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the bit when c5 is high
xmxsel_evenn0 sel_even_x c6_n c5_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsel_evenp0 sel_even_x c6_n c5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; pass the inverse when c5 is low
xmxsel_evenan sel_even sel_even_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsel_evenap sel_even sel_even_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; restores the pass-gate level
xmxsel_evenbn sel_even_n sel_even vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback
xmxsel_evenbp sel_even_n sel_even vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  ; holds the enable gates against clock kickback

* pick the even and odd phases
xmmux0pi mux0_p buf0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux0pe even sel_even mux0_p vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux0ne even sel_even_n mux0_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux0ni mux0_n buf0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux180pi mux180_p buf180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux180pe even sel_even_n mux180_p vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux180ne even sel_even mux180_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux180ni mux180_n buf180 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux90pi mux90_p buf90 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux90pe odd c6 mux90_p vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux90ne odd c6_n mux90_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux90ni mux90_n buf90 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux270pi mux270_p buf270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux270pe odd c6_n mux270_p vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux270ne odd c6 mux270_n vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs
xmmux270ni mux270_n buf270 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; drives the gates of 32 legs

* weight the two phases into the mixing node
xmodd0pi odd0_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=1  ; 1 unit legs
xmodd0pe mix steer0_n odd0_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=1  ; 1 unit legs
xmodd0ne mix steer0 odd0_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1  ; 1 unit legs
xmodd0ni odd0_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1  ; 1 unit legs
xmeven0pi even0_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=1  ; 1 unit legs
xmeven0pe mix steer0 even0_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=1  ; 1 unit legs
xmeven0ne mix steer0_n even0_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1  ; 1 unit legs
xmeven0ni even0_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1  ; 1 unit legs
xmodd1pi odd1_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd1pe mix steer1_n odd1_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd1ne mix steer1 odd1_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd1ni odd1_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven1pi even1_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven1pe mix steer1 even1_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven1ne mix steer1_n even1_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven1ni even1_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd2pi odd2_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=4  ; 4 unit legs
xmodd2pe mix steer2_n odd2_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=4  ; 4 unit legs
xmodd2ne mix steer2 odd2_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=4  ; 4 unit legs
xmodd2ni odd2_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=4  ; 4 unit legs
xmeven2pi even2_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=4  ; 4 unit legs
xmeven2pe mix steer2 even2_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=4  ; 4 unit legs
xmeven2ne mix steer2_n even2_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=4  ; 4 unit legs
xmeven2ni even2_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=4  ; 4 unit legs
xmodd3pi odd3_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=8  ; 8 unit legs
xmodd3pe mix steer3_n odd3_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=8  ; 8 unit legs
xmodd3ne mix steer3 odd3_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=8  ; 8 unit legs
xmodd3ni odd3_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=8  ; 8 unit legs
xmeven3pi even3_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=8  ; 8 unit legs
xmeven3pe mix steer3 even3_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=8  ; 8 unit legs
xmeven3ne mix steer3_n even3_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=8  ; 8 unit legs
xmeven3ni even3_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=8  ; 8 unit legs
xmodd4pi odd4_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=16  ; 16 unit legs
xmodd4pe mix steer4_n odd4_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=16  ; 16 unit legs
xmodd4ne mix steer4 odd4_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=16  ; 16 unit legs
xmodd4ni odd4_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=16  ; 16 unit legs
xmeven4pi even4_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=16  ; 16 unit legs
xmeven4pe mix steer4 even4_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=16  ; 16 unit legs
xmeven4ne mix steer4_n even4_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=16  ; 16 unit legs
xmeven4ni even4_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=16  ; 16 unit legs
xmodd5pi odd5_p odd vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd5pe mix c5_n odd5_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd5ne mix c5 odd5_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmodd5ni odd5_n odd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven5pi even5_p even vdd vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven5pe mix c5 even5_p vdd sg13_lv_pmos w=0.65u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven5ne mix c5_n even5_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs
xmeven5ni even5_n even vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=2  ; 2 unit legs

* slow the mixing node to the phase spacing
xcmix mix vss cap_cmim w=6u l=6u  ; edge near 250 ps keeps the interpolation linear

* pull the mixing node toward the output trip point
xrmix mix mid vss rppd w=0.5u l=2.8u b=0  ; about 1.5 kohm, settles the mixing node within a cycle and holds its mean at the trip point
xmmidn mid mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; twice the output inverter, holds mid against the resistor current
xmmidp mid mid vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; twice the output inverter, holds mid against the resistor current

* couple the mixing node to the first output stage
* The mixing node mean moves with the leg pull-up to pull-down ratio over corners, so it is
* AC-coupled and the output stage input is biased at its own trip point to hold the duty cycle.
xccouple mix coupled cap_cmim w=8u l=8u  ; about 100 fF, twenty times the inverter input
xrcouple coupled mid vss rhigh w=0.5u l=8u b=0  ; about 20 kohm, a 2 ns bias time constant

* square up the output
xmo1n sharp1 coupled vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; trip point set by the replica above
xmo1p sharp1 coupled vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1  ; trip point set by the replica above
xmo2n sharp2 sharp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ; restores fast edges
xmo2p sharp2 sharp1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1  ; restores fast edges
xmo3n out sharp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1  ; drives the clock buffer input
xmo3p out sharp2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1  ; drives the clock buffer input

.ends pi
