* Control drive of a kit buffer

* The seven controller outputs reach the macro as a kit buffer (sg13g2_buf_2) on the logic supply would
* drive them, with two replicas of that buffer in place of seven. A replica holds its output at the
* opposite rail, so its output device carries its saturation current at the corner; half the supply over
* that current is the buffer's output resistance for an edge. The conductances leave the replica as
* voltages in mS.
.subckt buffer_replica supply vss up down
xup rising supply supply vss sg13g2_buf_2
vup rising vss 0
hup up vss vup {2000/vdd}
xdown falling vss supply vss sg13g2_buf_2
vdown supply falling 0
hdown down vss vdown {2000/vdd}
.ends buffer_replica

* One output: the bridge's step through the output resistance into the buffer's own output capacitance.
* 5.5 fF puts the 10-90% edges within 12% of the kit buffer's at 5 and 40 fF of load at the four corners
* (drive bench). The buffer's own delay of 40 to 70 ps is left out, because it moves every control edge
* alike. The input's level picks the device that conducts, as in the buffer; picked by the sign of the
* output's error, the conductance switched at the solution itself, and Newton's iteration could not settle
* a held pin at ss_cold (design failures).
.subckt buffer_drive in out vss up down
bdrive in out i={v(in,out)*(v(in) > vdd/2 ? v(up) : v(down))/1000}
cself out vss 5.5f
.ends buffer_drive
