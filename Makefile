SPEC := spec/rf16x8.spec
BUILD := build
CONFIG := signoff/rf16x8.toml
TCLSH := tclsh
VIEWS := rf_bitcell.sch rf_bitcell.sym rf_bitcell.spice rf_bitcell_layout.tcl sizes.md

.PHONY: all test unit signoff views mc crosscheck budget clean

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

mc: all
	signoff sim $(CONFIG) bitcell --corner tt_m40 --samples 500
	signoff sim $(CONFIG) bitcell --corner tt_85 --samples 500

crosscheck: all
	signoff extract $(CONFIG) rf_bitcell
	$(TCLSH) benches/bitcell_crosscheck.tcl -corner tt_85

clean:
	rm -rf $(BUILD)

# About 40 minutes of wall time, so it stays out of CI.
budget:
	tclsh benches/standin.tcl $(BUILD)/standin -time 2 -jobs 2
