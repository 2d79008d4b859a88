feedback capacitance of the gain array at each code
.include ip/gain_array.spice

.param vcm = 1.3

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vvcm vcm 0 {vcm}

* one array a code: CF = 12, 6, 4, 3 Cu
.subckt code_array outp outn on1 on2 on6 vdda vssa vcm
vsump sump_s 0 {vcm}
vsumn sumn_s 0 {vcm}
vpp sump_s sump 0
vpn sumn_s sumn 0
xarray sump sumn outp outn vcm on1 off1 on2 off2 on6 off6 vdda vssa gain_array
eoff1 off1 0 vdda on1 1
eoff2 off2 0 vdda on2 1
eoff6 off6 0 vdda on6 1
.ends code_array

* outputs at VCM, driven differentially
vout_p outp 0 dc {vcm} ac 1
vout_n outn 0 dc {vcm} ac 1 180
xcode0 outp outn vdda vdda vdda vdda vssa vcm code_array
xcode1 outp outn vdda vdda vssa vdda vssa vcm code_array
xcode2 outp outn vdda vssa vssa vdda vssa vcm code_array
xcode3 outp outn vssa vssa vssa vdda vssa vcm code_array

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let units = vector(4)
let units[0] = 12
let units[1] = 6
let units[2] = 4
let units[3] = 3
let cp = vector(4)
let cn = vector(4)
let cp[0] = abs(imag(i(v.xcode0.vpp))) / omega
let cp[1] = abs(imag(i(v.xcode1.vpp))) / omega
let cp[2] = abs(imag(i(v.xcode2.vpp))) / omega
let cp[3] = abs(imag(i(v.xcode3.vpp))) / omega
let cn[0] = abs(imag(i(v.xcode0.vpn))) / omega
let cn[1] = abs(imag(i(v.xcode1.vpn))) / omega
let cn[2] = abs(imag(i(v.xcode2.vpn))) / omega
let cn[3] = abs(imag(i(v.xcode3.vpn))) / omega
let unit_p = cp / units
let unit_n = cn / units
let ratio_error_pct = 100 * max(vecmax(unit_p) / vecmin(unit_p) - 1, vecmax(unit_n) / vecmin(unit_n) - 1)
let cf12_ff = real(cp[0]) * 1e15
let cf3_ff = real(cp[3]) * 1e15
print cf12_ff cf3_ff
print ratio_error_pct
.endc
.end
