SPEC := spec/rf16x8.spec
BUILD := build
CONFIG := signoff/rf16x8.toml
TCLSH := tclsh
VIEWS := rf_bitcell.sch rf_bitcell.sym rf_bitcell.spice rf_bitcell_layout.tcl sizes.md
ARRAY_VIEWS := rf_array.sch rf_array.sym rf_array.spice rf_array_layout.tcl

.PHONY: all test unit signoff views mc crosscheck coupling budget clean

all:
	$(TCLSH) bin/blesize build --spec $(SPEC) --build $(BUILD)

test: unit all signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run $(CONFIG)

# Copies the rebuilt views over the committed ones, which signoff's rebuilt check holds equal.
views: all
	cp $(addprefix $(BUILD)/cells/rf_bitcell/,$(VIEWS)) cells/rf_bitcell/
	mkdir -p cells/rf_array
	cp $(addprefix $(BUILD)/cells/rf_array/,$(ARRAY_VIEWS)) cells/rf_array/

mc: all
	signoff sim $(CONFIG) bitcell --corner tt_m40 --samples 500
	signoff sim $(CONFIG) bitcell --corner tt_85 --samples 500

crosscheck: all
	signoff extract $(CONFIG) rf_bitcell
	$(TCLSH) benches/bitcell_crosscheck.tcl -corner tt_85

# The read bitline coupling study on the extracted array at tt_85, outside CI.
coupling: all
	signoff extract $(CONFIG) rf_array
	$(TCLSH) benches/coupling.tcl -corner tt_85

clean:
	rm -rf $(BUILD)

# About 40 minutes of wall time, so it stays out of CI.
budget:
	tclsh benches/standin.tcl $(BUILD)/standin -time 2 -jobs 2
