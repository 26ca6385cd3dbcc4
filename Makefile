ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set. It names the folder that holds sky130A)
endif

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEBIAN_PACKAGES := tcl tcllib make parallel gnuplot-nox
BENCH_PACKAGES := strace time
JOBS ?= $(shell nproc)
RUNS ?= 30
SEED ?= 1

SIZER := bin/nial-sizer $(wildcard lib/nialsizer/*.tcl lib/nialsizer/method/*.tcl)
# The tables depend only on the parts that sweep, write and read them.
CHARACTERIZER := bin/nial-sizer $(addprefix lib/nialsizer/,pkgIndex.tcl cli.tcl files.tcl kit.tcl ngspice.tcl characterize.tcl lut.tcl)
OPAMP10 := build/opamp10/opamp10.spice
OPAMP10_GDS := build/opamp10/opamp10.gds

.DELETE_ON_ERROR:

.PHONY: all setup characterize size search netlist check worked layout extract wiring wiring-loop operating check-rings yield xschem unit signoff extracted crossings plots test bench help

all: characterize size layout

# HELP
help:
	@echo "target        CI   builds or runs"
	@echo "all           no   characterize, size and layout in turn"
	@echo "setup         yes  the Debian packages of the build, where they are missing"
	@echo "characterize  yes  the device and MIM tables in build/lut, from ngspice sweeps"
	@echo "size          yes  opamp10 sized from the committed point into build/opamp10, with front.png"
	@echo "search        no   the search over the design file's grid, which rewrites designs/opamp10.point.tcl"
	@echo "netlist       no   a copy of the sized netlist into the committed netlist/opamp10.spice"
	@echo "check         yes  the benches on the sized netlist at every corner, build/opamp10/check.md"
	@echo "worked        yes  the write-ups' figures recomputed and opamp10 beside them, build/worked.md"
	@echo "layout        yes  the GDS of opamp10, tiled by magic"
	@echo "extract       yes  the sign-off's extraction of the GDS, build/extracted/opamp10.spice"
	@echo "wiring        yes  the extraction compared with the committed wiring file"
	@echo "wiring-loop   no   up to three rounds of extraction that rewrite the wiring file, then size"
	@echo "operating     yes  the operating points of the extracted block, build/opamp10/operating.md"
	@echo "check-rings   yes  the guard rings of the GDS"
	@echo "yield         yes  RUNS mismatch runs at the low supply, counted by the tool and by awk"
	@echo "xschem        yes  the xschem views drawn again into build/opamp10/xschem, held to the sized netlist by netgen"
	@echo "unit          yes  the unit tests of tests/"
	@echo "signoff       yes  the sign-off of opamp10"
	@echo "extracted     yes  the sizer's predictions against the sign-off's extracted figures"
	@echo "crossings     no   the benches at the crossings and over the input on the extracted block, build/opamp10/crossings.md"
	@echo "plots         no   the datasheet's Bode and slew plots at the worst corner, from the sign-off run's vectors"
	@echo "test          yes  every CI stage in turn, each on past a failure, with its time"
	@echo "bench         no   the benchmarks of bench/"
	@echo "help          no   this list"

# SET-UP
setup: build/setup.done

build/setup.done:
	dpkg -s $(DEBIAN_PACKAGES) >/dev/null 2>&1 || \
	  { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $(DEBIAN_PACKAGES); }
	mkdir -p build
	touch $@

# CHARACTERIZATION
characterize: build/lut/mim.tsv

build/lut/mim.tsv: $(CHARACTERIZER) | setup
	bin/nial-sizer characterize -j $(JOBS) --out build/lut

# SIZING
size: $(OPAMP10)

$(OPAMP10): designs/opamp10.tcl designs/opamp10.point.tcl designs/opamp10.wiring.tcl signoff/opamp10.limits.toml \
    signoff/opamp10.crossings.toml $(wildcard benches/*.sp) \
    build/lut/mim.tsv $(SIZER) plot/front.gp | setup
	bin/nial-sizer size designs/opamp10.tcl
	gnuplot -e "data='build/opamp10/front.dat'; picture='build/opamp10/front.png'" plot/front.gp

# SEARCH, NOT RUN IN CI
# The search rewrites the committed point file, which size then sizes.
search: build/lut/mim.tsv | setup
	bin/nial-sizer search designs/opamp10.tcl -j $(JOBS)

# The committed netlist is refreshed by hand after a change to the sizer
# or the design, and the sign-off's rebuilt check holds it to the build.
netlist: $(OPAMP10)
	mkdir -p netlist
	cp $(OPAMP10) netlist/opamp10.spice

# CHECK AGAINST NGSPICE
check: build/opamp10/check.passed

# check.md stays where the check fails, and the stamp alone marks a check
# that passed, so that the next make runs it again.
build/opamp10/check.passed: $(OPAMP10) $(wildcard benches/*.sp) signoff/pending $(SIZER)
	bin/nial-sizer check build/opamp10 -j $(JOBS) --pending signoff/pending
	touch $@

# WORKED FIGURES OF THE WRITE-UPS
worked: build/worked.md

build/worked.md: build/opamp10/check.passed designs/references.tcl $(SIZER)
	bin/nial-sizer worked >$@

# LAYOUT
layout: $(OPAMP10_GDS)

$(OPAMP10_GDS): $(OPAMP10) layout/tile.tcl layout/pattern.tcl $(wildcard layout/cells/*.mag) | setup
	rm -f $@
	LAYOUT_SIZES=build/opamp10/sizes.tcl LAYOUT_OUT=build/opamp10 \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tile.tcl </dev/null >build/opamp10/tile.log 2>&1 || \
	  { cat build/opamp10/tile.log; exit 1; }
	test -s $@ || { echo "tile: $@ was not written"; exit 1; }

# EXTRACTION
# The sign-off's own extraction of the block, as its checks simulate it
extract: build/extracted/opamp10.spice

build/extracted/opamp10.spice: $(OPAMP10_GDS) $(OPAMP10) signoff/opamp10.toml
	signoff extract signoff/opamp10.toml opamp10
	test -s $@ || { echo "extract: $@ was not written"; exit 1; }

# WIRING AFTER LAYOUT
# CI fails where the fresh extraction lies beyond 10 % of the committed
# wiring file.
wiring: build/extracted/opamp10.spice | setup
	bin/nial-sizer wiring compare designs/opamp10.tcl

# The loop, not run in CI. Each round sizes with the wiring file, lays out,
# extracts and records the round in the file, with the search's point
# held. It stops at the first round within 10 % of the file.
wiring-loop: build/lut/mim.tsv | setup
	@for round in 1 2 3; do \
	  $(MAKE) --no-print-directory extract || exit 1; \
	  if bin/nial-sizer wiring compare designs/opamp10.tcl; then converged=1; else converged=0; fi; \
	  bin/nial-sizer wiring write designs/opamp10.tcl --round $$round --run "make wiring-loop" || exit 1; \
	  if [ $$converged = 1 ]; then $(MAKE) --no-print-directory size; exit 0; fi; \
	done; \
	echo "wiring-loop: the extraction is not within 10 % of the wiring file after three rounds"; \
	exit 1

# OPERATING POINTS OF THE EXTRACTED BLOCK
# Review findings R10 and R11, from the decks of tests/cases/operating
operating: build/opamp10/operating.md

build/opamp10/operating.md: build/extracted/opamp10.spice $(OPAMP10) signoff/opamp10.limits.toml \
    $(wildcard tests/cases/operating/*.sp) $(SIZER) | setup
	bin/nial-sizer operating build/extracted/opamp10.spice

# YIELD AT THE LOW SUPPLY
# The awk count shares no code with the tool, and the two must agree.
yield: $(OPAMP10) | setup
	bin/nial-sizer yield designs/opamp10.tcl --runs $(RUNS) --seed $(SEED) -j $(JOBS)
	bin/yield-count signoff/opamp10.limits.toml build/opamp10/yield/run_*/ngspice.log >build/opamp10/yield/awk-count.txt
	@echo "yield: the tool counts $$(cat build/opamp10/yield/count.txt), the awk count $$(cat build/opamp10/yield/awk-count.txt)"
	cmp -s build/opamp10/yield/count.txt build/opamp10/yield/awk-count.txt

# GUARD RINGS
check-rings: $(OPAMP10_GDS)
	$(PYTHON_EXE) layout/rings.py $(OPAMP10_GDS)

# XSCHEM VIEWS
# The views drawn from the sizes, netlisted by xschem and compared with
# the sized netlist by netgen LVS
xschem: $(OPAMP10) xschem/draw.tcl xschem/lvs.tcl | setup
	rm -rf build/opamp10/xschem
	tclsh xschem/draw.tcl build/opamp10/sizes.tcl build/opamp10/xschem
	tclsh xschem/lvs.tcl build/opamp10/xschem/opamp10.sch $(OPAMP10) build/opamp10/xschem/lvs

# TESTS AND SIGN-OFF
unit: $(OPAMP10_GDS) build/extracted/opamp10.spice | setup
	tclsh tests/all.tcl

signoff: layout size
	signoff run signoff/opamp10.toml

# The sizer's predictions against the sign-off's extracted figures
extracted: | setup
	bin/nial-sizer extracted build/opamp10 --runs build/signoff/opamp10/spec --pending signoff/pending

# CROSSINGS, NOT RUN IN CI
# The loop and slew benches at each crossing of signoff/opamp10.crossings.toml,
# and the loop bench over the input at every corner, through signoff sim
crossings: build/extracted/opamp10.spice $(OPAMP10) | setup
	bin/nial-sizer crossings build/opamp10 -j $(JOBS) --pending signoff/pending

# PLOTS OF THE SIGN-OFF RUN, NOT RUN IN CI
# The Bode plot at the corner of least GBW and the edges at the corner of
# least slew, from the vectors that the sign-off's benches wrote beside
# their runs. A picture goes into doc/ only once the figure that the
# script reads from the vectors agrees with the sign-off's own within 1 %.
SIGNOFF_RUNS := build/signoff/opamp10/spec

plots: | setup
	@mkdir -p build/plots
	@for plot in "loop gbw gbw_mhz" "slew slew sr_vus"; do \
	  set -- $$plot; \
	  corner=$$(bin/plot-bench worst $(SIGNOFF_RUNS)/values.csv $$2) || exit 1; \
	  figures=$$(bin/plot-bench $$1 $(SIGNOFF_RUNS)/$$1/$$corner/$$1.data build/plots/opamp10_$$1.png) || exit 1; \
	  echo "plots: $$1 at $$corner, the corner of least $$2"; \
	  echo "$$figures"; \
	  bin/plot-bench agree $(SIGNOFF_RUNS)/values.csv $$2 $$corner "$$(echo "$$figures" | sed -n "s/^$$3 = //p")" || exit 1; \
	  cp build/plots/opamp10_$$1.png doc/opamp10_$$1.png; \
	done

# Each stage runs on after one fails, as make -k does, and prints its time.
STAGES := characterize size xschem check worked unit wiring operating check-rings yield signoff extracted

test:
	@failed=0; \
	for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory -k $$stage || failed=1; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$failed

# BENCHMARKS, NOT RUN IN CI
bench: characterize $(OPAMP10)
	dpkg -s $(BENCH_PACKAGES) >/dev/null 2>&1 || \
	  { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $(BENCH_PACKAGES); }
	tclsh bench/characterize-loads.tcl
	tclsh bench/lookup-accuracy.tcl
	tclsh bench/yield-rate.tcl
	tclsh bench/size-speed.tcl
