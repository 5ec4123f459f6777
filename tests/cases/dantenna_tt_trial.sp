* sg13g2_IOPadInOut4mA driver off, DC sweep and AC at 1 V with and without the dantenna transit time, min column
* Run with PDK=ihp-sg13g2 and SPICE_USERINIT_DIR at the kit's libs.tech/ngspice. Change the corner
* sections, .temp and supplies for the other columns.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.global sub!
vglobal_sub sub! iovss 0
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
.temp 125
vsupply_vss vss 0 dc 0
vsupply_vdd vdd 0 dc 1.08
vsupply_iovss iovss 0 dc 0
vsupply_iovdd iovdd 0 dc 3.0
vpad pad 0 dc 0 ac 1
vdata data 0 dc 0
venable enable 0 dc 0
xdut vss vdd iovss iovdd p2c data enable pad sg13g2_IOPadInOut4mA
.control
set num_threads=1
set numdgt=6
dc vpad -4.2 7.2 0.01
let kit_dc = i(vpad)
alter vpad dc=1
ac lin 1 10meg 10meg
let kit_ac = imag(i(vpad))
altermod darea tt = 0
altermod dperim tt = 0
alter vpad dc=0
dc vpad -4.2 7.2 0.01
let dc_change = vecmax(abs(i(vpad) - dc1.kit_dc))
print dc_change
alter vpad dc=1
ac lin 1 10meg 10meg
let ac_change_pct = 100 * (imag(i(vpad)) - ac1.kit_ac) / ac1.kit_ac
print ac_change_pct
.endc
.end
