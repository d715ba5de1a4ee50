SPEC := spec/rf16x8.spec
BUILD := build
CONFIG := signoff/rf16x8.toml
TCLSH := tclsh
VIEWS := rf_bitcell.sch rf_bitcell.sym rf_bitcell.spice rf_bitcell_layout.tcl sizes.md
ARRAY_VIEWS := rf_array.sch rf_array.sym rf_array.spice rf_array_layout.tcl
LEAF_CELLS := rf_read_sense rf_read_latch rf_read_wordline rf_read_predecode rf_read_control \
	rf_dual_rail rf_decoder_nor4 rf_write_wordline rf_write_driver
STRIPS := rf_read_heads rf_read_rows rf_write_rows rf_write_drivers

.PHONY: all bitcell test unit signoff views mc crosscheck coupling column slice decode budget sizing clean

all:
	$(TCLSH) bin/blesize build --spec $(SPEC) --build $(BUILD)
	mkdir -p $(BUILD)/benches
	$(TCLSH) benches/read_slice.tcl -spec $(SPEC) -out $(BUILD)/benches/read_slice.spice
	$(TCLSH) benches/write_decode.tcl -spec $(SPEC) -out $(BUILD)/benches/write_decode.spice

# The bitcell alone, for a fault that leaves no room for the rest at the bitcell's pitch.
bitcell:
	$(TCLSH) bin/blesize build --spec $(SPEC) --build $(BUILD) --through rf_bitcell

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
	for cell in $(LEAF_CELLS); do \
		mkdir -p cells/$$cell && \
		cp $(BUILD)/cells/$$cell/$$cell.sch $(BUILD)/cells/$$cell/$$cell.sym $(BUILD)/cells/$$cell/$$cell.spice \
			$(BUILD)/cells/$$cell/$${cell}_layout.tcl $(BUILD)/cells/$$cell/sizes.md cells/$$cell/ || exit 1; \
	done
	for cell in $(STRIPS); do \
		mkdir -p cells/$$cell && \
		cp $(BUILD)/cells/$$cell/$$cell.sch $(BUILD)/cells/$$cell/$$cell.sym $(BUILD)/cells/$$cell/$$cell.spice \
			$(BUILD)/cells/$$cell/$${cell}_layout.tcl cells/$$cell/ || exit 1; \
	done
	cp $(BUILD)/benches/read_slice.spice $(BUILD)/benches/write_decode.spice benches/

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

# The column read study on the extracted array and column heads at every corner, outside CI.
column: all
	signoff extract $(CONFIG) rf_array rf_read_heads
	$(TCLSH) benches/read_column.tcl

# The read slice on the extracted read path at every corner, beside blesize's prediction, outside CI.
slice: all
	signoff sim $(CONFIG) read_slice
	$(TCLSH) benches/read_slice_table.tcl

# The write decode on the extracted write path at every corner, its timing inputs from sources, outside CI.
decode: all
	signoff sim $(CONFIG) write_decode
	$(TCLSH) benches/write_decode_table.tcl

# The bitcell's sizing from scratch, timed, outside CI.
sizing:
	$(TCLSH) benches/sizing_time.tcl

clean:
	rm -rf $(BUILD)

# About 40 minutes of wall time, so it stays out of CI.
budget:
	tclsh benches/standin.tcl $(BUILD)/standin -time 2 -jobs 2
