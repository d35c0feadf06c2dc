* Stand-in for a corner file that includes a device from libs.ref
.option scale=1.0u
.include "../../../libs.ref/sky130_fd_pr/spice/release_device.spice"
