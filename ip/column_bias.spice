* cascoded column current sink
.subckt column_bias col cbias vbn vbc vssa
* enable: on only during the dump, so the column holds its level through the line
xmen col cbias casc vssa sg13_hv_nmos w=1u l=0.6u  $ triode, tens of mV at 3 uA
* cascode: keeps the sink's drain fixed so the current does not follow the column
xmcas casc vbc sink vssa sg13_hv_nmos w=5u l=1u  $ a quarter of the bias block's replica cascode
* sink: 3 uA, a quarter of the bias block's replica, 2.99 to 3.03 uA from 0.45 to 1.6 V
xmsink sink vbn vssa vssa sg13_hv_nmos w=8u l=2u  $ gm/ID 12 at VDS 0.3 V
.ends column_bias
