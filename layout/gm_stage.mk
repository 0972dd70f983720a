# gm_stage's layout: layout/gm_stage.tcl drawn by Magic with the kit's device generators (included by the Makefile).
LAYOUTS += build/layout/gm_stage.gds

build/layout/gm_stage.gds: layout/gm_stage.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/gm_stage.tcl </dev/null >build/layout/gm_stage.log 2>&1
	@grep 'gm_stage: Magic DRC' build/layout/gm_stage.log || true
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/gm_stage.log)"; tail -5 build/layout/gm_stage.log; exit 1; }
