# ---------------------------------------------------------------------------
# Makefile   netlists, tests and sign-off of abi_rzsigmadelta
# ---------------------------------------------------------------------------

PDK       := ihp-sg13g2
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS     := bias_gm integrator rz_dac1 rz_dac2 comparator clock_phases level_up level_down
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIG    := signoff/modulator.toml

.PHONY: all netlists modulator test unit signoff integrator-ac-0pf dac-residual-200 clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from the schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -qi 'error' $@ || { echo "error: xschem reported a fault in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

modulator: netlists
	signoff sim $(CONFIG) modulator --corner typical

test: netlists unit signoff

unit:
	tclsh tests/run.tcl

# signoff/pending is printed whatever the verdict, then the verdict is returned
signoff: netlists
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Longer runs outside CI, results recorded in doc/
# ---------------------------------------------------------------------------

integrator-ac-0pf: netlists
	signoff sim $(CONFIG) integrator_ac --corner typical --at csrc=0

dac-residual-200: netlists
	signoff sim $(CONFIG) dac_residual --corner typical --samples 200

clean:
	rm -rf build spec
