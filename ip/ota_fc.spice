* folded-cascode OTA
.subckt ota_fc inp inn outp outn cmc cmref ib vdda vssa

* input pair, wells on the tail
xm1p dn inp tail tail sg13_hv_pmos w=1656u l=0.5u ng=48  $ gm/ID 15, 6.9 mS at 460 uA; 13.5 at ss_hot
xm1n dp inn tail tail sg13_hv_pmos w=1656u l=0.5u ng=48
xm0 tail vbp vdda vdda sg13_hv_pmos w=872u l=1u ng=24  $ gm/ID 7, 920 uA, VSD 1.0 V

* Cascode the input pair: its 0.6 pF of gate-drain overlap would otherwise feed the folding
* nodes' swing back to the summing nodes, a gain error of 0.2 % in the SHA.
xm2p fp vci dp tail sg13_hv_pmos w=504u l=0.5u ng=24  $ gm/ID 10, 4.6 mS at 460 uA
xm2n fn vci dn tail sg13_hv_pmos w=504u l=0.5u ng=24

* folding sinks and cascodes
xm3p fp ib vssa vssa sg13_hv_nmos w=1092u l=4u ng=42  $ gm/ID 8, 620 uA, gm/gds 140 at VDS 0.4
xm3n fn ib vssa vssa sg13_hv_nmos w=1092u l=4u ng=42
xm4p outp vcn fp vssa sg13_hv_nmos w=276u l=1u ng=12  $ gm/ID 14, 2.3 mS at 160 uA, gm/gds 96
xm4n outn vcn fn vssa sg13_hv_nmos w=276u l=1u ng=12

* top sources under common-mode control and their cascodes
xm5p sp cmc vdda vdda sg13_hv_pmos w=178u l=0.5u ng=8  $ gm/ID 10, 160 uA, VSD 0.5 V
xm5n sn cmc vdda vdda sg13_hv_pmos w=178u l=0.5u ng=8
xm6p outp vcp sp vdda sg13_hv_pmos w=292u l=0.5u ng=12  $ gm/ID 12, 1.9 mS at 160 uA
xm6n outn vcp sn vdda sg13_hv_pmos w=292u l=0.5u ng=12

* bias from the 10 uA at ib
xmb1 ib ib vssa vssa sg13_hv_nmos w=17.6u l=4u  $ sink replica at 1/62
xmb2 vbp ib vssa vssa sg13_hv_nmos w=17.6u l=4u
xmb3 vbp vbp vdda vdda sg13_hv_pmos w=9.5u l=1u  $ tail replica at 1/92
xmb4 cmref ib vssa vssa sg13_hv_nmos w=17.6u l=4u
xmb5 cmref cmref vdda vdda sg13_hv_pmos w=11u l=0.5u  $ top source replica at 1/16
xmb6 vcp ib vssa vssa sg13_hv_nmos w=17.6u l=4u
xmb7 vcp vcp spr vdda sg13_hv_pmos w=18u l=0.5u  $ cascode replica at 1/16
xrp vdda spr vssa rppd w=0.5u l=98u  $ 50 kOhm, 0.5 V across the top sources
xmb8 vcn vbp vdda vdda sg13_hv_pmos w=9.5u l=1u
xmb9 vcn vcn snr vssa sg13_hv_nmos w=17u l=1u  $ cascode replica at 1/16
xrn snr vssa vssa rppd w=0.5u l=88u  $ 45 kOhm, 0.45 V across the sinks
xmb10 vci vbp vdda vdda sg13_hv_pmos w=9.5u l=1u
xmb11 vci vci vssa vssa sg13_hv_nmos w=10.8u l=1u  $ gm/ID 12, 0.74 V; input drains near 1.6 V
.ends ota_fc
