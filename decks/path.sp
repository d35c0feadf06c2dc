* dog-watch timed path @TITLE@
@MODEL_LINES@
@INCLUDES@

vsupply vdd 0 @VDD@
@SOURCES@

* MAPPED DESIGN
@INSTANCES@

* PORT LOADS
@LOADS@

.control
tran 1p @STOP@ 0 @MAX_STEP@

* LAUNCHING CYCLE
* The last crossing of the capture pin is taken, so a glitch before the
* settled transition does not shorten the arrival.
meas tran tclock when v(@CLOCK@)=@V_CLOCK@ rise=1 from=@FROM@ to=@TO@
meas tran tlaunch when v(@LAUNCH@)=@V_LAUNCH@ @LAUNCH_SENSE@=1 from=@FROM@ to=@TO@
meas tran tdata when v(@CAPTURE@)=@V_CAPTURE@ @CAPTURE_SENSE@=LAST from=@FROM@ to=@TO@
meas tran vbefore find v(@CAPTURE@) at=@FROM@
meas tran vafter find v(@CAPTURE@) at=@TO@
let delay = tdata - tclock
echo "DW path clock=$&tclock launch=$&tlaunch delay=$&delay before=$&vbefore after=$&vafter"
.endc
.end
