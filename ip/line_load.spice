* column-wide control line: TopMetal2, 10 um wide, 51.2 mm from its driver at the PGA end
.subckt line_load near far vssa
* 5,120 squares in 8 sections of 640: 56 Ohm at tt, 88 Ohm at ss_hot, 32 Ohm at ff_cold.
* The resistors are the body of the kit's Rparasitic (r, tc1 = 3.53e-3) with the corner's TopMetal2
* sheet resistance rsh_tm2, because the kit's res_rpara stays 1.0 in every resistor corner and
* signoff does not read Rparasitic as a kit device.
r1 near s1 r={640*rsh_tm2} tc1=3.53e-3
r2 s1 s2 r={640*rsh_tm2} tc1=3.53e-3
r3 s2 s3 r={640*rsh_tm2} tc1=3.53e-3
r4 s3 s4 r={640*rsh_tm2} tc1=3.53e-3
r5 s4 s5 r={640*rsh_tm2} tc1=3.53e-3
r6 s5 s6 r={640*rsh_tm2} tc1=3.53e-3
r7 s6 s7 r={640*rsh_tm2} tc1=3.53e-3
r8 s7 far r={640*rsh_tm2} tc1=3.53e-3
* Capacitance from the kit's extraction rules, TopMetal2 over substrate: 3.233 aF/um2 of area and
* 31.175 aF/um of fringe a side, 94.7 aF/um, 4.85 pF over the line; cparasitic follows the cap corner.
* The 511 columns' gate loads hang at the far end, where the bench's replica and real columns sit.
xc0 near vssa cparasitic c=0.303p
xc1 s1 vssa cparasitic c=0.606p
xc2 s2 vssa cparasitic c=0.606p
xc3 s3 vssa cparasitic c=0.606p
xc4 s4 vssa cparasitic c=0.606p
xc5 s5 vssa cparasitic c=0.606p
xc6 s6 vssa cparasitic c=0.606p
xc7 s7 vssa cparasitic c=0.606p
xc8 far vssa cparasitic c=0.303p
.ends line_load
