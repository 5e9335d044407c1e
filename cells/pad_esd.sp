* Pad with ESD diodes
.subckt pad_esd pad vdd vss

* ESD clamps to both rails
xup vdd pad vss diodevdd_2kv  $ kit 2 kV diode, about 26 fF at 0.35 V reverse
xdown vdd pad vss diodevss_2kv  $ kit 2 kV diode, about 26 fF at 0.85 V reverse

* The kit's bondpad model is empty, so the pad metal is carried here.
cpad pad vss 148f  $ wire load estimate

.ends pad_esd
