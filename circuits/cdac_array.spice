* ----------------------------------------------------------------------------
* cdac_array.spice
* Split capacitor arrays of both sides with dummies
* ----------------------------------------------------------------------------
*
* Every unit is its own cap_cmim instance, because copies made with m= share
* one mismatch draw. PLUS (top plate) is on the floating nodes TOP and VL,
* MINUS on the driven bottom-plate nodes. The unit Cu is 6.7 x 6.7 um
* (68.4 fF, sigma about 0.15 %). Units of one bit and side must sit in the
* common-centroid grid with the bits of P and N interleaved about its centre.
*
* The array is drawn, so this netlist carries no wire loads: the wiring,
* shield and substrate capacitance come from the extracted layout.

.subckt cdac_array TOPP TOPN VLP VLN
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BPD
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BND
+ CTP3 CTP2 CTP1 CTP0 CTN3 CTN2 CTN1 CTN0 VSSA

* ---- P side ------------------------------------------------------------

* MSB segment, 8 4 2 1 Cu on TOP
xcp8_0 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_1 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_2 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_3 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_4 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_5 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_6 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp8_7 TOPP BP8 cap_cmim w=6.7u l=6.7u
xcp7_0 TOPP BP7 cap_cmim w=6.7u l=6.7u
xcp7_1 TOPP BP7 cap_cmim w=6.7u l=6.7u
xcp7_2 TOPP BP7 cap_cmim w=6.7u l=6.7u
xcp7_3 TOPP BP7 cap_cmim w=6.7u l=6.7u
xcp6_0 TOPP BP6 cap_cmim w=6.7u l=6.7u
xcp6_1 TOPP BP6 cap_cmim w=6.7u l=6.7u
xcp5_0 TOPP BP5 cap_cmim w=6.7u l=6.7u

* LSB segment, 8 4 2 1 Cu and dummy on VL
xcp4_0 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_1 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_2 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_3 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_4 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_5 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_6 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp4_7 VLP BP4 cap_cmim w=6.7u l=6.7u
xcp3_0 VLP BP3 cap_cmim w=6.7u l=6.7u
xcp3_1 VLP BP3 cap_cmim w=6.7u l=6.7u
xcp3_2 VLP BP3 cap_cmim w=6.7u l=6.7u
xcp3_3 VLP BP3 cap_cmim w=6.7u l=6.7u
xcp2_0 VLP BP2 cap_cmim w=6.7u l=6.7u
xcp2_1 VLP BP2 cap_cmim w=6.7u l=6.7u
xcp1_0 VLP BP1 cap_cmim w=6.7u l=6.7u
xcpd_0 VLP BPD cap_cmim w=6.7u l=6.7u

* Bridge Ca, oversized to 1.17 Cu
* Ca = (16 Cu + Cpar_VL) / (15 - 7.5/8) centres the balance Cc = 15 Ca - 16 Cu
* at trim code 7.5. The side is re-centred on the extracted array, where the
* array_bridge bench puts the balance at code 7.7 at tt (7.4 to 8.0 over the
* corners); the layout's bridge_side changes with it. Its MINUS plate is on
* VL, so that its substrate parasitic falls into Cc where the trim absorbs it.
xca_p TOPP VLP cap_cmim w=7.27u l=7.27u

* Trim array Ct x 1 2 4 8, Ct = Ca/8 (10.0 fF)
* A step of Ca/8 moves the bridge DNL by 0.244 LSB (0.28 LSB on the extracted
* array in the array_bridge bench); 15 Ct span 1.9 Ca.
xctp0 VLP CTP0 cap_cmim w=2.525u l=2.525u
xctp1 VLP CTP1 cap_cmim w=3.59u l=3.59u
xctp2 VLP CTP2 cap_cmim w=5.105u l=5.105u
xctp3 VLP CTP3 cap_cmim w=7.24u l=7.24u

* ---- N side ------------------------------------------------------------

* MSB segment, 8 4 2 1 Cu on TOP
xcn8_0 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_1 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_2 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_3 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_4 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_5 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_6 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn8_7 TOPN BN8 cap_cmim w=6.7u l=6.7u
xcn7_0 TOPN BN7 cap_cmim w=6.7u l=6.7u
xcn7_1 TOPN BN7 cap_cmim w=6.7u l=6.7u
xcn7_2 TOPN BN7 cap_cmim w=6.7u l=6.7u
xcn7_3 TOPN BN7 cap_cmim w=6.7u l=6.7u
xcn6_0 TOPN BN6 cap_cmim w=6.7u l=6.7u
xcn6_1 TOPN BN6 cap_cmim w=6.7u l=6.7u
xcn5_0 TOPN BN5 cap_cmim w=6.7u l=6.7u

* LSB segment, 8 4 2 1 Cu and dummy on VL
xcn4_0 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_1 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_2 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_3 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_4 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_5 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_6 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn4_7 VLN BN4 cap_cmim w=6.7u l=6.7u
xcn3_0 VLN BN3 cap_cmim w=6.7u l=6.7u
xcn3_1 VLN BN3 cap_cmim w=6.7u l=6.7u
xcn3_2 VLN BN3 cap_cmim w=6.7u l=6.7u
xcn3_3 VLN BN3 cap_cmim w=6.7u l=6.7u
xcn2_0 VLN BN2 cap_cmim w=6.7u l=6.7u
xcn2_1 VLN BN2 cap_cmim w=6.7u l=6.7u
xcn1_0 VLN BN1 cap_cmim w=6.7u l=6.7u
xcnd_0 VLN BND cap_cmim w=6.7u l=6.7u

* Bridge Ca, oversized to 1.17 Cu, sized as on the P side
* Its MINUS plate is on VL.
xca_n TOPN VLN cap_cmim w=7.27u l=7.27u

* Trim array Ct x 1 2 4 8, Ct = Ca/8 (10.0 fF)
* A step of Ca/8 moves the bridge DNL by 0.244 LSB; 15 Ct span 1.9 Ca.
xctn0 VLN CTN0 cap_cmim w=2.525u l=2.525u
xctn1 VLN CTN1 cap_cmim w=3.59u l=3.59u
xctn2 VLN CTN2 cap_cmim w=5.105u l=5.105u
xctn3 VLN CTN3 cap_cmim w=7.24u l=7.24u

* ---- dummy ring ----------------------------------------------------------

* The 62 active units fill an 8 x 8 grid with two dummies; a ring of 36 more
* surrounds it, so that every active unit sees the same neighbours. Dummies
* have both plates on VSSA.
xcdum_0 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_1 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_2 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_3 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_4 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_5 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_6 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_7 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_8 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_9 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_10 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_11 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_12 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_13 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_14 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_15 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_16 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_17 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_18 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_19 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_20 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_21 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_22 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_23 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_24 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_25 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_26 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_27 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_28 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_29 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_30 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_31 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_32 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_33 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_34 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_35 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_36 VSSA VSSA cap_cmim w=6.7u l=6.7u
xcdum_37 VSSA VSSA cap_cmim w=6.7u l=6.7u

.ends cdac_array
