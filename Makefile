# beisize build
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

TRAP := build/trap
LNA := build/lna
PRIMITIVES := build/primitives
SIZES := design/trap_sizes.toml
TABLES := build/tables
JOBS ?= $(shell nproc)
DEVICES := sg13_lv_nmos sg13_lv_pmos
CORNERS := tt ss ff sf fs
TABLE_FILES := $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),$(TABLES)/$(device)_$(corner).npz))
XSCHEM := HOME=$(CURDIR)/build/home xschem --rcfile xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all check setup tables published trap lna check-lna-layout check-feeds lna-rendered primitives pictures optimise optimise-parasitics bench-optimiser sweep-w2 signoff signoff-trap signoff-lna signoff-crossings signoff-primitives test pending clean

# main job
all: setup tables published signoff-primitives signoff-trap signoff-lna signoff-crossings

# tests
check: setup test

setup:
	$(PYTHON) -m pip install -q -e '.[test]'

# device tables, one ngspice run a device and corner
tables: $(TABLE_FILES)

$(TABLE_FILES) &: beisize/tables.py beisize/templates/tables.sp.j2 beisize/kit.py
	$(PYTHON) -m beisize tables --out $(TABLES) -j $(JOBS)

# published case and first cut
published: $(TABLE_FILES)
	$(PYTHON) -m beisize trap --published --tables $(TABLES) > build/trap_published.txt; \
	status=$$?; cat build/trap_published.txt; exit $$status

# trap cell views
trap: models/spiral.lib $(TRAP)/trap.gds $(TRAP)/trap.spice $(TRAP)/trap_extracted.spice

# spiral model, generated from the kit's ITF
models/spiral.lib: beisize/spiral.py beisize/geometry.py
	$(PYTHON) -m beisize.spiral

$(TRAP)/trap.gds: $(SIZES) $(wildcard beisize/layout/*.py) beisize/spiral.py beisize/geometry.py
	$(PYTHON) -m beisize layout trap --sizes $(SIZES) --out $(TRAP)

$(TRAP)/trap.spice: xschem/trap.sch xschem/spiral.sym
	mkdir -p $(TRAP) build/home/.xschem
	$(XSCHEM) -o $(TRAP) -N trap.spice xschem/trap.sch
	test -s $@
	! grep -q 'IS MISSING' $@

$(TRAP)/trap_extracted.spice: $(TRAP)/trap.gds $(TRAP)/trap.spice $(wildcard beisize/extract/*.py) beisize/feedline.py beisize/passives.py beisize/checks/spirals.py models/spiral.lib
	$(PYTHON) -m beisize extract trap --build $(TRAP)

# primitive cells at the LNA's sizes, their schematics and the benches' copy of them
primitives:
	$(PYTHON) -m beisize netlist primitives --out $(PRIMITIVES)
	$(PYTHON) -m beisize layout primitives --out $(PRIMITIVES)

# pictures of the primitives for doc/layout.rst
pictures: primitives $(LNA)/lna.gds
	$(PYTHON) -m beisize.layout.pictures $(foreach cell,m1 m2 mb c1 cbs rb2 rref pad gsg,$(PRIMITIVES)/$(cell).gds) --out doc/layout
	$(PYTHON) -m beisize.layout.pictures $(LNA)/lna.gds --out doc/layout --width 1280 --height 420

# LNA cell views: schematic netlist, layout with its record, and the own extraction
lna: models/spiral.lib $(LNA)/lna.spice $(LNA)/lna.gds $(LNA)/lna_extracted.spice

$(LNA)/lna.gds: design/lna_sizes.toml $(wildcard beisize/layout/*.py) beisize/spiral.py beisize/geometry.py
	$(PYTHON) -m beisize layout lna --out $(LNA)

$(LNA)/lna_extracted.spice: $(LNA)/lna.gds $(LNA)/lna.spice $(wildcard beisize/extract/*.py) beisize/feedline.py beisize/passives.py beisize/checks/spirals.py models/spiral.lib
	$(PYTHON) -m beisize extract lna --build $(LNA)

# shield, ring and keep-out check of the LNA's layout
check-lna-layout: $(LNA)/lna.gds
	$(PYTHON) -m beisize check-shield $(LNA)/lna.gds --cell lna

# binding rows over the extraction with the feeds' L and K and the spirals' mutuals, which signoff can't take
check-feeds: $(LNA)/lna_extracted.spice
	$(PYTHON) -m beisize judge lna --parasitics $(LNA)/lna_extracted_inductive.spice

# schematic rendered anew from the sizes, netlisted, drawn and extracted, as the planted faults need
lna-rendered: models/spiral.lib
	$(PYTHON) -m beisize netlist lna
	$(MAKE) -B $(LNA)/lna.spice $(LNA)/lna.gds $(LNA)/lna_extracted.spice

$(LNA)/lna.spice: xschem/lna.sch xschem/spiral.sym
	mkdir -p $(LNA) build/home/.xschem
	$(XSCHEM) -o $(LNA) -N lna.spice xschem/lna.sch
	test -s $@
	! grep -q 'IS MISSING' $@

# optimiser, outside CI
SEED ?= 1
BENCH_TRIALS ?= 600
BENCH := build/bench-optimiser
STAGE2 := design/search/stage2.toml
STAGE3 := design/search/stage3.toml
STAGE4 := design/search/stage4.toml
STAGE5 := design/search/stage5.toml
STAGE6 := design/search/stage6.toml

# a global search from the first cut, a search within 1.25 times of its best, both on the
# schematic, then five searches over the parasitics of the layout of the sizes that they start from
optimise: models/spiral.lib $(TABLE_FILES)
	$(PYTHON) -m beisize optimise lna --seed 1 --trials 3000 -j $(JOBS) --work build/optimise \
		--out design/search/stage1.toml --schematic ''
	$(PYTHON) -m beisize optimise lna --seed 2 --trials 1500 -j $(JOBS) --work build/optimise2 \
		--start design/search/stage1.toml --around 1.25 --out $(STAGE2) --schematic ''
	$(MAKE) optimise-parasitics

# the searches over parasitics alone, each over the layout of its start
optimise-parasitics: models/spiral.lib $(TABLE_FILES) build/optimise_layout/lna_extracted_inductive.spice
	$(PYTHON) -m beisize optimise lna --seed 3 --trials 1200 -j $(JOBS) --work build/optimise3 \
		--start $(STAGE2) --around 1.25 --parasitics build/optimise_layout/lna_extracted_inductive.spice \
		--out $(STAGE3) --schematic ''
	$(MAKE) build/optimise_layout3/lna_extracted_inductive.spice
	$(PYTHON) -m beisize optimise lna --seed 4 --trials 1200 -j $(JOBS) --work build/optimise4 \
		--start $(STAGE3) --around 1.5 --parasitics build/optimise_layout3/lna_extracted_inductive.spice \
		--out $(STAGE4) --schematic ''
	$(MAKE) build/optimise_layout4/lna_extracted_inductive.spice
	$(PYTHON) -m beisize optimise lna --seed 5 --trials 1200 -j $(JOBS) --work build/optimise5 \
		--start $(STAGE4) --around 1.25 --parasitics build/optimise_layout4/lna_extracted_inductive.spice \
		--out $(STAGE5) --schematic ''
	$(MAKE) build/optimise_layout5/lna_extracted_inductive.spice
	$(PYTHON) -m beisize optimise lna --seed 6 --trials 600 -j $(JOBS) --work build/optimise6 \
		--start $(STAGE5) --around 1.1 --parasitics build/optimise_layout5/lna_extracted_inductive.spice \
		--out $(STAGE6) --schematic ''
	$(MAKE) build/optimise_layout6/lna_extracted_inductive.spice
	$(PYTHON) -m beisize optimise lna --seed 7 --trials 1200 -j $(JOBS) --work build/optimise7 \
		--start $(STAGE6) --around 1.25 --parasitics build/optimise_layout6/lna_extracted_inductive.spice
	$(MAKE) sweep-w2

# layout and extraction of a search's sizes, for the next search to carry
define layout_of
$(1)/lna_extracted_inductive.spice: $(2) models/spiral.lib
	mkdir -p $(1) build/home/.xschem
	$$(PYTHON) -m beisize netlist lna --sizes $(2) --out $(1)/lna.sch
	HOME=$$(CURDIR)/build/home xschem --rcfile xschem/xschemrc -n -s -q -x \
		--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$$(CURDIR)/xschem' \
		-o $(1) -N lna.spice $(1)/lna.sch
	! grep -q 'IS MISSING' $(1)/lna.spice
	$$(PYTHON) -m beisize layout lna --sizes $(2) --out $(1)
	$$(PYTHON) -m beisize.extract lna --build $(1) --sizes $(2)
endef
$(eval $(call layout_of,build/optimise_layout,$(STAGE2)))
$(eval $(call layout_of,build/optimise_layout3,$(STAGE3)))
$(eval $(call layout_of,build/optimise_layout4,$(STAGE4)))
$(eval $(call layout_of,build/optimise_layout5,$(STAGE5)))
$(eval $(call layout_of,build/optimise_layout6,$(STAGE6)))

# M2 from half to four times its fingers at the three locked corners, over the parasitics with the
# feeds' and spirals' inductance that beisize judge holds, rerun after every search
sweep-w2: models/spiral.lib $(LNA)/lna_extracted.spice
	$(PYTHON) -m beisize sweep lna M2 --from 0.5 --to 4 --steps 57 --work build/sweep_w2 \
		--parasitics $(LNA)/lna_extracted_inductive.spice --record doc/sweep_w2.rst

bench-optimiser: models/spiral.lib $(TABLE_FILES)
	mkdir -p $(BENCH)
	status=0; \
	for sampler in tpe random; do \
		$(PYTHON) -m beisize optimise lna --sampler $$sampler --seed $(SEED) --trials $(BENCH_TRIALS) -j $(JOBS) \
			--work $(BENCH)/$$sampler --out $(BENCH)/$$sampler.toml --schematic '' \
			> $(BENCH)/$$sampler.log 2>&1 || { echo "$$sampler: exit $$?, see $(BENCH)/$$sampler.log"; status=1; }; \
	done; \
	for sampler in tpe random; do \
		echo "$$sampler, seed $(SEED), $(BENCH_TRIALS) trials, -j $(JOBS):"; grep '^optimise: ' $(BENCH)/$$sampler.log; \
	done; \
	exit $$status

# sign-off
signoff-primitives: primitives
	signoff run signoff/primitives.toml

signoff-trap: trap
	signoff run signoff/trap.toml

signoff-lna: lna
	signoff run signoff/lna.toml

signoff-crossings: lna
	signoff run signoff/lna_crossings.toml

signoff: signoff-primitives signoff-trap signoff-lna signoff-crossings

test:
	$(PYTHON) -m pytest -q

pending:
	@cat signoff/pending

clean:
	rm -rf build
