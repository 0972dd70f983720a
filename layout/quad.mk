# quad's layout: layout/quad.tcl drawn by Magic with the kit's device generators (included by the Makefile).
LAYOUTS += build/layout/quad.gds

build/layout/quad.gds: layout/quad.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/quad.tcl </dev/null >build/layout/quad.log 2>&1
	@grep 'quad: magic drc' build/layout/quad.log || true
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/quad.log)"; tail -5 build/layout/quad.log; exit 1; }
