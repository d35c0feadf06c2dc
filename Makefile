CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
TCLSH ?= tclsh
DOGWATCH = $(TCLSH) bin/dogwatch
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
TEAM_CELLS = dw_dfxtp_1
KIT_CELLS = sky130_fd_sc_hd__dfxtp_1
CELLS = $(TEAM_CELLS) $(KIT_CELLS)

.PHONY: check qa library extract characterise write verilog path test own-check kit-check signoff clean

# FINDINGS ON THE KIT CELL
qa: extract
	$(DOGWATCH) characterise sky130_fd_sc_hd__dfxtp_1 -corner $(CORNER) -j $(JOBS)
	$(DOGWATCH) write sky130_fd_sc_hd__dfxtp_1 -corner $(CORNER)
	$(DOGWATCH) check $(KIT_LIB) -contours build/liberty/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.contour.csv \
		-record build/records/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.tcl \
		-report reports/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.md -j $(JOBS)

# TESTS AND SIGN-OFF
check:
	bash tests/run.sh

test:
	$(TCLSH) tests/all.tcl

extract:
	signoff extract signoff/kit.toml

characterise: extract
	for cell in $(CELLS); do $(DOGWATCH) characterise $$cell -corner $(CORNER) -j $(JOBS) || exit 1; done

write:
	for cell in $(CELLS); do $(DOGWATCH) write $$cell -corner $(CORNER) || exit 1; done

verilog:
	for cell in $(TEAM_CELLS); do $(DOGWATCH) verilog $$cell -corner $(CORNER) || exit 1; done

# COUNTER MAPPED WITH EACH WRITTEN LIBRARY, FIXED PATH AGAINST NGSPICE
path: extract
	$(DOGWATCH) path -liberty liberty/$(CORNER)/dw_dfxtp_1.lib -corner $(CORNER)
	$(DOGWATCH) path -liberty liberty/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.lib -corner $(CORNER)

# WHOLE LIBRARY, COMMITTED
library: characterise write
	mkdir -p liberty/$(CORNER)
	for cell in $(CELLS); do \
		cp build/liberty/$(CORNER)/$$cell.lib build/liberty/$(CORNER)/$$cell.contour.csv liberty/$(CORNER)/ || exit 1; \
	done
	$(MAKE) verilog
	$(DOGWATCH) check $(KIT_LIB) -contours liberty/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.contour.csv \
		-record build/records/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.tcl \
		-report reports/$(CORNER)/sky130_fd_sc_hd__dfxtp_1.md -j $(JOBS)
	for cell in $(CELLS); do \
		$(DOGWATCH) check liberty/$(CORNER)/$$cell.lib -contours liberty/$(CORNER)/$$cell.contour.csv \
			-record build/records/$(CORNER)/$$cell.tcl -report reports/$(CORNER)/written/$$cell.md -own -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
