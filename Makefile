ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF = signoff/sram11t.toml
# Python with klayout.db, for the layout checks and their tests
PYTHON_EXE ?= python3

# A Tcl error leaves Magic at its prompt, which then reads end of file and
# exits 0, so the log and the written GDS decide.
define magic_cell
	@rm -f build/gds/$(1).gds
	@echo "magic cells/$(1).tcl"
	@$(MAGIC) cells/$(1).tcl </dev/null >build/$(1).log 2>&1; \
	if grep -q 'Error' build/$(1).log || ! test -s build/gds/$(1).gds; then \
		tail -20 build/$(1).log; echo "$(1): layout script failed"; exit 1; fi
	@grep -h '^$(1):' build/$(1).log
endef

SIZES = sizing/sram11t.sizes
NETLISTS = cells/sram11t_cell.spice cells/sram11t_unit.spice cells/sram_dummy_row.spice cells/sram_dummy_col.spice \
	cells/sram6t_cell.spice cells/sram6t_unit.spice
SIZING_SCRIPTS = sizing/size_cell.tcl sizing/cells.tcl sizing/decks.tcl sizing/jobs.tcl sizing/results.tcl \
	sizing/read_stack.tcl sizing/sweep.tcl sizing/derive.tcl sizing/netlists.tcl
PERIPHERY = sram_precharge sram_sense sram_write_driver sram_wl_gate sram_write_pulse
PERIPHERY_NETLISTS = $(PERIPHERY:%=cells/%.spice)
LAYOUT_LIB = cells/layout.tcl $(SIZES)
LAYOUT_LIB_6T = cells/layout.tcl sizing/sram6t.sizes
BITCELL_LIB = cells/bitcell.tcl $(LAYOUT_LIB)
RING = sram_ring sram_ring_corner
GDS = build/gds/sram11t_cell.gds build/gds/sram_tap.gds build/gds/sram11t_unit.gds \
	build/gds/sram_dummy_row.gds build/gds/sram_dummy_col.gds \
	build/gds/sram6t_cell.gds build/gds/sram6t_tap.gds build/gds/sram6t_unit.gds \
	$(PERIPHERY:%=build/gds/%.gds) $(RING:%=build/gds/%.gds)
TILES = sram11t_col16 sram11t_tile8 sram11t_tile16
TILE_NETLISTS = $(TILES:%=tiles/%.spice)
TILE_GDS = $(TILES:%=build/gds/%.gds)

.PHONY: all netlists layouts tiles sizing test characterise clean

all: netlists layouts tiles

netlists: $(NETLISTS) $(PERIPHERY_NETLISTS) $(TILE_NETLISTS)

$(NETLISTS) &: $(SIZES) sizing/sram6t.sizes $(SIZING_SCRIPTS)
	tclsh sizing/size_cell.tcl -netlist

$(PERIPHERY_NETLISTS) &: sizing/periphery.sizes cells/periphery.tcl
	tclsh cells/periphery.tcl

layouts: $(GDS)

build/gds/sram11t_cell.gds: cells/sram11t_cell.tcl $(BITCELL_LIB)
	$(call magic_cell,sram11t_cell)

build/gds/sram_dummy_row.gds: cells/sram_dummy_row.tcl $(BITCELL_LIB)
	$(call magic_cell,sram_dummy_row)

build/gds/sram_dummy_col.gds: cells/sram_dummy_col.tcl $(BITCELL_LIB)
	$(call magic_cell,sram_dummy_col)

build/gds/sram_tap.gds: cells/sram_tap.tcl $(LAYOUT_LIB)
	$(call magic_cell,sram_tap)

build/gds/sram11t_unit.gds: cells/sram11t_unit.tcl build/gds/sram11t_cell.gds build/gds/sram_tap.gds $(LAYOUT_LIB)
	$(call magic_cell,sram11t_unit)

build/gds/sram6t_cell.gds: cells/sram6t_cell.tcl $(LAYOUT_LIB_6T)
	$(call magic_cell,sram6t_cell)

build/gds/sram6t_tap.gds: cells/sram6t_tap.tcl $(LAYOUT_LIB_6T)
	$(call magic_cell,sram6t_tap)

build/gds/sram6t_unit.gds: cells/sram6t_unit.tcl build/gds/sram6t_cell.gds build/gds/sram6t_tap.gds $(LAYOUT_LIB_6T)
	$(call magic_cell,sram6t_unit)

# Column cells take their tracks from the drawn bitcell, the WL gate its row.
LAYOUT_LIB_PERIPHERY = cells/layout.tcl cells/periphery.tcl sizing/periphery.sizes $(SIZES) build/gds/sram11t_cell.gds

$(PERIPHERY:%=build/gds/%.gds): build/gds/%.gds: cells/%.tcl $(LAYOUT_LIB_PERIPHERY)
	$(call magic_cell,$*)

$(RING:%=build/gds/%.gds): build/gds/%.gds: cells/%.tcl cells/layout.tcl
	$(call magic_cell,$*)

# TILES
# One Magic run tiles all three from the leaf cells' views in build/mag.
$(TILE_NETLISTS) &: tiles/netlist.tcl tiles/constants.tcl $(NETLISTS) $(PERIPHERY_NETLISTS)
	tclsh tiles/netlist.tcl

tiles: $(TILE_GDS)

$(TILE_GDS) &: tiles/tiler.tcl tiles/netlist.tcl tiles/constants.tcl cells/layout.tcl $(GDS)
	@rm -f $(TILE_GDS)
	@echo "magic tiles/tiler.tcl"
	@$(MAGIC) tiles/tiler.tcl </dev/null >build/tiles.log 2>&1; \
	if grep -q 'Error' build/tiles.log; then tail -20 build/tiles.log; echo "tiler failed"; exit 1; fi; \
	for tile in $(TILES); do test -s build/gds/$$tile.gds || { echo "tiler wrote no $$tile.gds"; exit 1; }; done
	@grep -h '^sram11t_[a-z0-9]*:' build/tiles.log

$(GDS): | build

build:
	mkdir -p build

# full derivation from the model card; rewrites the sizes files, sweep tables and netlists of both cells
sizing:
	tclsh sizing/size_cell.tcl -jobs $(shell nproc)
	tclsh sizing/size_cell.tcl -cell sram6t -jobs $(shell nproc)

test: all
	tclsh tests/test_sizing.tcl
	tclsh tests/test_cell_dc.tcl
	python3 tests/test_butterfly.py
	tclsh tests/test_tiles.tcl
	$(PYTHON_EXE) tests/test_ring_taps.py
	$(PYTHON_EXE) tests/test_geometry.py
	tclsh tests/test_benches.tcl
	tclsh tests/test_write.tcl
	tclsh tests/test_periphery.tcl
	tclsh tests/test_rbl.tcl
	tclsh tests/test_characterise.tcl
	@start=$$(date +%s); signoff run $(SIGNOFF); status=$$?; \
	echo "sign-off run: $$(( $$(date +%s) - start )) s"; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# CHARACTERISATION
# CI runs write_timing at tt_27 only. This runs it at every corner of the
# limits file and writes its report.
LIMITS = signoff/sram11t.limits.toml
CHARACTERISE_OUT = build/characterise/write_timing
CHARACTERISE_JOBS ?=

characterise: all
	@corners=$$(tclsh characterise/write_timing.tcl -corners $(LIMITS)) || exit 1; \
	command="signoff sim $(SIGNOFF) write_timing$(if $(CHARACTERISE_JOBS), -j $(CHARACTERISE_JOBS)) --corner $$corners --out $(CHARACTERISE_OUT)"; \
	echo "$$command"; start=$$(date +%s); \
	$$command || exit 1; \
	echo "characterise run: $$(( $$(date +%s) - start )) s"; \
	tclsh characterise/write_timing.tcl -limits $(LIMITS) -command "$$command" $(CHARACTERISE_OUT)/spec/values.csv doc/write_timing.rst

clean:
	rm -rf build
