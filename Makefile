export OMP_NUM_THREADS = 1

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Make reads prerequisites as it meets them, so these lists come before every rule that names them.
LUT = build/lut/nfet_01v8_lvt.csv build/lut/pfet_01v8_lvt.csv build/lut/nfet_03v3_nvt.csv
SIZED = design/ota_a0.params design/ota_a1.params design/ota_a2.params design/filter.params design/shaper.params

.PHONY: all lut size schematic layout check-layout signoff test docs benchmark round

all: signoff

signoff: lut size schematic layout check-layout
	signoff run signoff/frontend.toml

schematic: $(SIZED)
	tclsh xschem/generate.tcl

layout: build/layout/ota_a2.gds

# Magic exits 0 when its script fails, so the GDS itself is the proof of a finished run.
build/layout/ota_a2.gds: design/ota_a2.params narsize/ota_cell.tcl narsize/text.tcl $(wildcard layout/*.tcl)
	test -f $(MAGICRC)
	rm -f $@
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_a2.tcl < /dev/null
	test -s $@

check-layout: build/layout/ota_a2.gds
	tclsh bin/check_guard_ring build/layout/ota_a2.gds

size: $(SIZED)

# The flow writes no note. The prediction tables name their commit and come from make docs.
# The flow builds the chain search's sizing with the corrections of its own benches. It misses some of
# the search's margins, which narsize:miss:search-flow-margins lists, so size writes it with -unmet.
SEARCHED = design/chain.search design/chain.calibration
$(SIZED) &: $(LUT) $(SEARCHED) narsize/search.tcl narsize/chain.tcl narsize/ota.tcl narsize/filter.tcl narsize/calibrate.tcl
	tclsh bin/narsize size -unmet -search design/chain.search -calibration design/chain.calibration -report ""

# The chain model's time at three points beside the step bench's. Both run one at a time, so each
# takes one core.
benchmark: lut schematic
	tclsh bin/narsize benchmark

# CALIBRATED ROUND
# One round of the chain search against the benches, run outside CI. The search starts from the last
# benched sizing with its corrections, the sizing found goes through the shaper's benches at the 27
# points, and calibrate writes its corrections over the last ones, saying whether the benches agree
# with the predictions made before them. Each round's files stay in build/rounds/ROUND.
ROUND = 1
ROUND_FOLDER = build/rounds/$(ROUND)
ROUND_JOBS = $(shell env -u OMP_NUM_THREADS nproc)
ROUND_STARTS = 2
# A last local round may take the rounds' full step, set here, where the halved one leaves the grid's
# currents and unit counts no room.
ROUND_STEP =

round: lut
	mkdir -p $(ROUND_FOLDER)
	cp design/chain.search $(ROUND_FOLDER)/start.search
	cp design/chain.calibration $(ROUND_FOLDER)/start.calibration
	tclsh bin/narsize search -round -start $(ROUND_FOLDER)/start.search -calibration $(ROUND_FOLDER)/start.calibration \
		-starts $(ROUND_STARTS) $(if $(ROUND_STEP),-step $(ROUND_STEP)) -out design/chain.search -report $(ROUND_FOLDER)/search.md -label "$(COMMIT), round $(ROUND)"
	tclsh bin/narsize size -unmet -search design/chain.search -calibration $(ROUND_FOLDER)/start.calibration -report ""
	tclsh xschem/generate.tcl
	# A round's sizing may miss a row, which makes signoff sim end non-zero, and calibrate stops the
	# round where a bench gave no figure.
	-signoff sim signoff/frontend.toml step noise supply shaper_startup -j $(ROUND_JOBS) --out $(ROUND_FOLDER)/benches
	tclsh bin/narsize calibrate -runs $(ROUND_FOLDER)/benches/spec -previous $(ROUND_FOLDER)/start.calibration \
		-jobs $(ROUND_JOBS) -out design/chain.calibration -label "$(COMMIT), round $(ROUND)"

# The LUT checks among the suites read the tables.
test: lut
	tclsh tests/all.tcl

lut: $(LUT)

$(LUT) &: narsize/lut.tcl narsize/spice.tcl
	tclsh bin/narsize lut

# DOCS
# The generated notes and plots name the commit they were made at, so a tree with uncommitted changes
# is refused before anything runs. The A2 figures come from the last signoff run, which must be of
# this commit.
COMMIT = $(shell git rev-parse --short HEAD)

docs:
	git diff --quiet HEAD
	tclsh bin/narsize lut -plots doc -label $(COMMIT)
	tclsh bin/narsize filter -map doc -label $(COMMIT)
	tclsh bin/narsize size -unmet -search design/chain.search -calibration design/chain.calibration -label $(COMMIT)
	tclsh bin/narsize report -label $(COMMIT)
	tclsh bin/narsize report -label $(COMMIT) -figures design/shaper.report -out doc/shaper_figures.md -block "the shaper"
	tclsh bin/narsize compare -block shaper -report doc/chain_figures.md -label $(COMMIT)
