* ----------------------------------------------------------------------------
* model_dac_array.spice
* Synthetic extracted array for the C-DAC netlist reader
* ----------------------------------------------------------------------------
* Every part of both sides, two ring units, wiring capacitors, both orders
* of w and l, a continuation line and a subcircuit of another name.

.subckt other_cell A B
X0 A B cap_cmim l=6.7u w=6.7u
.ends other_cell

.subckt cdac_array TOPP TOPN VLP VLN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BPD BN8 BN7 BN6
+ BN5 BN4 BN3 BN2 BN1 BND CTP3 CTP2 CTP1 CTP0 CTN3 CTN2 CTN1 CTN0 VSSA
X0 VSSA VSSA cap_cmim l=6.7u w=6.7u
X1 TOPP BP8 cap_cmim l=6.7u w=6.7u
X2 TOPP BP8 cap_cmim l=6.7u w=6.7u
X3 TOPP BP8 cap_cmim l=6.7u w=6.7u
X4 TOPP BP8 cap_cmim l=6.7u w=6.7u
X5 TOPP BP8 cap_cmim l=6.7u w=6.7u
X6 TOPP BP8 cap_cmim l=6.7u w=6.7u
X7 TOPP BP8 cap_cmim l=6.7u w=6.7u
X8 TOPP BP8 cap_cmim l=6.7u w=6.7u
X9 TOPP BP7 cap_cmim l=6.7u w=6.7u
X10 TOPP BP7 cap_cmim l=6.7u w=6.7u
X11 TOPP BP7 cap_cmim l=6.7u w=6.7u
X12 TOPP BP7 cap_cmim l=6.7u w=6.7u
X13 TOPP BP6 cap_cmim l=6.7u w=6.7u
X14 TOPP BP6 cap_cmim l=6.7u w=6.7u
X15 TOPP BP5 cap_cmim l=6.7u w=6.7u
X16 VLP BP4 cap_cmim l=6.7u w=6.7u
X17 VLP BP4 cap_cmim l=6.7u w=6.7u
X18 VLP BP4 cap_cmim l=6.7u w=6.7u
X19 VLP BP4 cap_cmim l=6.7u w=6.7u
X20 VLP BP4 cap_cmim l=6.7u w=6.7u
X21 VLP BP4 cap_cmim l=6.7u w=6.7u
X22 VLP BP4 cap_cmim l=6.7u w=6.7u
X23 VLP BP4 cap_cmim l=6.7u w=6.7u
X24 VLP BP3 cap_cmim l=6.7u w=6.7u
X25 VLP BP3 cap_cmim l=6.7u w=6.7u
X26 VLP BP3 cap_cmim l=6.7u w=6.7u
X27 VLP BP3 cap_cmim l=6.7u w=6.7u
X28 VLP BP2 cap_cmim l=6.7u w=6.7u
X29 VLP BP2 cap_cmim l=6.7u w=6.7u
X30 VLP BP1 cap_cmim l=6.7u w=6.7u
X31 VLP BPD cap_cmim l=6.7u w=6.7u
X32 TOPP VLP cap_cmim l=7.27e-06 w=7.27e-06
X33 VLP CTP0 cap_cmim l=2.53u w=2.53u
X34 VLP CTP1 cap_cmim l=3.59u w=3.59u
X35 VLP CTP2 cap_cmim l=5.11u w=5.11u
X36 VLP CTP3 cap_cmim l=7.24u w=7.24u
X37 TOPN BN8 cap_cmim w=6.7u l=6.7u
X38 TOPN BN8 cap_cmim w=6.7u l=6.7u
X39 TOPN BN8 cap_cmim w=6.7u l=6.7u
X40 TOPN BN8 cap_cmim w=6.7u l=6.7u
X41 TOPN BN8 cap_cmim w=6.7u l=6.7u
X42 TOPN BN8 cap_cmim w=6.7u l=6.7u
X43 TOPN BN8 cap_cmim w=6.7u l=6.7u
X44 TOPN BN8 cap_cmim w=6.7u l=6.7u
X45 TOPN BN7 cap_cmim w=6.7u l=6.7u
X46 TOPN BN7 cap_cmim w=6.7u l=6.7u
X47 TOPN BN7 cap_cmim w=6.7u l=6.7u
X48 TOPN BN7 cap_cmim w=6.7u l=6.7u
X49 TOPN BN6 cap_cmim w=6.7u l=6.7u
X50 TOPN BN6 cap_cmim w=6.7u l=6.7u
X51 TOPN BN5 cap_cmim w=6.7u l=6.7u
X52 VLN BN4 cap_cmim l=6.7u w=6.7u
X53 VLN BN4 cap_cmim l=6.7u w=6.7u
X54 VLN BN4 cap_cmim l=6.7u w=6.7u
X55 VLN BN4 cap_cmim l=6.7u w=6.7u
X56 VLN BN4 cap_cmim l=6.7u w=6.7u
X57 VLN BN4 cap_cmim l=6.7u w=6.7u
X58 VLN BN4 cap_cmim l=6.7u w=6.7u
X59 VLN BN4 cap_cmim l=6.7u w=6.7u
X60 VLN BN3 cap_cmim l=6.7u w=6.7u
X61 VLN BN3 cap_cmim l=6.7u w=6.7u
X62 VLN BN3 cap_cmim l=6.7u w=6.7u
X63 VLN BN3 cap_cmim l=6.7u w=6.7u
X64 VLN BN2 cap_cmim l=6.7u w=6.7u
X65 VLN BN2 cap_cmim l=6.7u w=6.7u
X66 VLN BN1 cap_cmim l=6.7u w=6.7u
X67 VLN BND cap_cmim l=6.7u w=6.7u
X68 TOPN VLN cap_cmim l=7.27e-06 w=7.27e-06
X69 VLN CTN0 cap_cmim l=2.53u w=2.53u
X70 VLN CTN1 cap_cmim l=3.59u w=3.59u
X71 VLN CTN2 cap_cmim l=5.11u w=5.11u
X72 VLN CTN3 cap_cmim l=7.24u w=7.24u
X73 VSSA VSSA
+ cap_cmim l=6.7u w=6.7u
Cw0 TOPP VSSA 6.2f
Cw1 TOPN BN8 1.3e-16
Cw2 VLP untied_substrate 2.1e-15
.ends
