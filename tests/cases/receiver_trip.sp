* sg13g2_IOPadInOut4mA receiver trip points, pad swept up and down, typ column
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.global sub!
vglobal_sub sub! iovss 0
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
.temp 25
vsupply_vss vss 0 dc 0
vsupply_vdd vdd 0 dc 1.2
vsupply_iovss iovss 0 dc 0
vsupply_iovdd iovdd 0 dc 3.3
vpad pad 0 dc 0
vdata data 0 dc 0
venable enable 0 dc 0
xdut vss vdd iovss iovdd p2c data enable pad sg13g2_IOPadInOut4mA
.control
set num_threads=1
dc vpad 0 3.3 0.001
meas dc trip_up when v(p2c)=0.6 rise=1
dc vpad 3.3 0 -0.001
meas dc trip_down when v(p2c)=0.6 fall=1
.endc
.end
