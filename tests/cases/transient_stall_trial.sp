* sg13g2_IOPadInOut4mA rising edge into 50 ohm to ground, typ column, transient stall trial
* Run with PDK=ihp-sg13g2 and SPICE_USERINIT_DIR at the kit's libs.tech/ngspice. As written the
* run stalls near 2.1 ns; with the two altermod lines below uncommented it finishes.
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
vdata data 0 pulse(0 1.2 1n 50p 50p 1 2)
venable enable 0 dc 1.2
xdut vss vdd iovss iovdd p2c data enable pad sg13g2_IOPadInOut4mA
rfixture pad 0 50
.control
set num_threads=1
* altermod darea tt = 0
* altermod dperim tt = 0
tran 5p 20n
meas tran level_end find v(pad) at=20n
.endc
.end
