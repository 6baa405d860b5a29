* Control drive against the kit buffer it stands for

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include buffer_drive.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* one step each way, as a bridge gives it
vstep step 0 pulse(0 {vdd} 1n 10p 10p 5n 100n)

* kit buffers at a light and a heavy load
xbuffer_light buffer_light step vdd vss sg13g2_buf_2
cbuffer_light buffer_light vss 5f
xbuffer_heavy buffer_heavy step vdd vss sg13g2_buf_2
cbuffer_heavy buffer_heavy vss 40f

* the stand-in at the same loads
xreplica vdd vss drive_up drive_down buffer_replica
xdrive_light step drive_light vss drive_up drive_down buffer_drive
cdrive_light drive_light vss 5f
xdrive_heavy step drive_heavy vss drive_up drive_down buffer_drive
cdrive_heavy drive_heavy vss 40f

.tran 1p 12n

.control
run
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(buffer_light) v(buffer_heavy) v(drive_light) v(drive_heavy)
.endc
