* shielded bus wire load
.subckt bus_load busp_col busn_col busp_pga busn_pga vssa
* TopMetal1 2 um wide over 51.2 mm, VSSA shield between the lines: 700 Ohm and 5 pF a line in 8 sections
* The resistors are the body of the kit's Rparasitic (r * res_rpara), written out because signoff does
* not read Rparasitic as a kit device; they follow the res corner the same way.
rp1 busp_col p1 r={87.5*res_rpara}
rp2 p1 p2 r={87.5*res_rpara}
rp3 p2 p3 r={87.5*res_rpara}
rp4 p3 p4 r={87.5*res_rpara}
rp5 p4 p5 r={87.5*res_rpara}
rp6 p5 p6 r={87.5*res_rpara}
rp7 p6 p7 r={87.5*res_rpara}
rp8 p7 busp_pga r={87.5*res_rpara}
xcp0 busp_col vssa cparasitic c=0.3125p
xcp1 p1 vssa cparasitic c=0.625p
xcp2 p2 vssa cparasitic c=0.625p
xcp3 p3 vssa cparasitic c=0.625p
xcp4 p4 vssa cparasitic c=0.625p
xcp5 p5 vssa cparasitic c=0.625p
xcp6 p6 vssa cparasitic c=0.625p
xcp7 p7 vssa cparasitic c=0.625p
xcp8 busp_pga vssa cparasitic c=0.3125p
rn1 busn_col n1 r={87.5*res_rpara}
rn2 n1 n2 r={87.5*res_rpara}
rn3 n2 n3 r={87.5*res_rpara}
rn4 n3 n4 r={87.5*res_rpara}
rn5 n4 n5 r={87.5*res_rpara}
rn6 n5 n6 r={87.5*res_rpara}
rn7 n6 n7 r={87.5*res_rpara}
rn8 n7 busn_pga r={87.5*res_rpara}
xcn0 busn_col vssa cparasitic c=0.3125p
xcn1 n1 vssa cparasitic c=0.625p
xcn2 n2 vssa cparasitic c=0.625p
xcn3 n3 vssa cparasitic c=0.625p
xcn4 n4 vssa cparasitic c=0.625p
xcn5 n5 vssa cparasitic c=0.625p
xcn6 n6 vssa cparasitic c=0.625p
xcn7 n7 vssa cparasitic c=0.625p
xcn8 busn_pga vssa cparasitic c=0.3125p
.ends bus_load
