CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
TCLSH ?= tclsh
DOGWATCH = $(TCLSH) bin/dogwatch
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
TEAM_CELLS = dw_dfxtp_1 dw_edfxtp_1
KIT_CELLS = sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__edfxtp_1
CELLS = $(TEAM_CELLS) $(KIT_CELLS)

.PHONY: check qa contours library extract characterise write verilog path ages test own-check kit-check signoff clean

# FINDINGS ON THE KIT CELLS
# The release record is checked first, so the committed contours belong to today's
# netlists, code and device models. A kit cell without committed contours is named.
QA_CELLS = $(foreach cell,$(KIT_CELLS),$(if $(wildcard liberty/$(CORNER)/$(cell).contour.csv),$(cell)))

qa: extract
	$(DOGWATCH) release verify
	for cell in $(filter-out $(QA_CELLS),$(KIT_CELLS)); do \
		echo "$$cell: no committed contours at $(CORNER), make contours CELLS=$$cell traces them"; \
	done
	for cell in $(QA_CELLS); do \
		$(DOGWATCH) check $(KIT_LIB) -contours liberty/$(CORNER)/$$cell.contour.csv \
			-measured liberty/$(CORNER)/$$cell.lib -report build/qa/$(CORNER)/$$cell.md -j $(JOBS) || exit 1; \
		echo "findings on the kit's $$cell tables: build/qa/$(CORNER)/$$cell.md"; \
	done

# KIT CONTOURS TRACED AGAIN, WITH THE COMMITTED KIT REPORTS
contours: extract
	for cell in $(filter $(KIT_CELLS),$(CELLS)); do \
		$(DOGWATCH) characterise $$cell -corner $(CORNER) -j $(JOBS) || exit 1; \
		$(DOGWATCH) write $$cell -corner $(CORNER) || exit 1; \
		$(DOGWATCH) check $(KIT_LIB) -contours build/liberty/$(CORNER)/$$cell.contour.csv \
			-record build/records/$(CORNER)/$$cell.tcl -report reports/$(CORNER)/$$cell.md -j $(JOBS) || exit 1; \
	done

# TESTS AND SIGN-OFF
check:
	bash tests/run.sh

test:
	$(TCLSH) tests/all.tcl

extract:
	signoff extract signoff/kit.toml $(KIT_CELLS)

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

# WRITTEN DE PAIRS OF THE ENABLE FLOPS AT EVERY SIDE-STATE AGE
ENABLE_CELLS = dw_edfxtp_1 sky130_fd_sc_hd__edfxtp_1

ages: extract
	for cell in $(ENABLE_CELLS); do \
		$(DOGWATCH) ages liberty/$(CORNER)/$$cell.lib -contours liberty/$(CORNER)/$$cell.contour.csv \
			-cases tests/cases/side_ages.csv -report build/ages/$$cell.md -j $(JOBS) || exit 1; \
	done

# WHOLE LIBRARY, COMMITTED
library: characterise write
	mkdir -p liberty/$(CORNER)
	for cell in $(CELLS); do \
		cp build/liberty/$(CORNER)/$$cell.lib build/liberty/$(CORNER)/$$cell.contour.csv \
			build/liberty/$(CORNER)/$$cell.between.csv liberty/$(CORNER)/ || exit 1; \
	done
	$(MAKE) verilog TEAM_CELLS="$(filter $(TEAM_CELLS),$(CELLS))"
	for cell in $(filter $(KIT_CELLS),$(CELLS)); do \
		$(DOGWATCH) check $(KIT_LIB) -contours liberty/$(CORNER)/$$cell.contour.csv \
			-record build/records/$(CORNER)/$$cell.tcl -report reports/$(CORNER)/$$cell.md -j $(JOBS) || exit 1; \
	done
	for cell in $(CELLS); do \
		$(DOGWATCH) check liberty/$(CORNER)/$$cell.lib -contours liberty/$(CORNER)/$$cell.contour.csv \
			-record build/records/$(CORNER)/$$cell.tcl -report reports/$(CORNER)/written/$$cell.md -own -j $(JOBS) || exit 1; \
	done
	for cell in $(filter $(ENABLE_CELLS),$(CELLS)); do \
		$(DOGWATCH) ages liberty/$(CORNER)/$$cell.lib -contours liberty/$(CORNER)/$$cell.contour.csv \
			-cases tests/cases/side_ages.csv -report reports/$(CORNER)/written/$$cell.ages.md -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build

# RELEASE SIGN-OFF
# The configurations run one after the other, so that the contour benches of one have
# the whole machine within their time limit, each with its log in build/. Their exit
# codes are not checked here, because the record reads each verdict from report.json
# and fails on any but SIGNOFF PASS or SIGNOFF OPEN.
.PHONY: release
release:
	mkdir -p build
	signoff extract signoff/kit.toml $(KIT_CELLS)
	-signoff run signoff/team-tt.toml -j $(JOBS) > build/signoff_team-tt.txt 2>&1
	-signoff run signoff/kit-tt.toml -j $(JOBS) > build/signoff_kit-tt.txt 2>&1
	tail -n 1 build/signoff_team-tt.txt build/signoff_kit-tt.txt
	$(DOGWATCH) release record signoff/team-tt.toml signoff/kit-tt.toml
