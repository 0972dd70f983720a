# im2_injector's layout: layout/im2_injector.tcl drawn by Magic with the kit's device generators
# (included by the Makefile). The generated device cells land in build/layout/im2_injector/.
LAYOUTS += build/layout/im2_injector.gds

build/layout/im2_injector.gds: layout/im2_injector.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/im2_injector.tcl </dev/null >build/layout/im2_injector.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/im2_injector.log)"; tail -5 build/layout/im2_injector.log; exit 1; }
