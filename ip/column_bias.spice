* cascoded column current sink
.subckt column_bias col cbias vbn vbc vssa
* enable: on only during the dump, so the column holds its level through the line
xmen col cbias casc vssa sg13_hv_nmos w=1u l=0.6u
* cascode: keeps the sink's drain fixed so the current does not follow the column
xmcas casc vbc sink vssa sg13_hv_nmos w=1u l=1u
* sink: 3 uA, long channel for matching against the bias diode and for output resistance
xmsink sink vbn vssa vssa sg13_hv_nmos w=1u l=4u
.ends column_bias
