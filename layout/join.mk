# The join between gm_stage and quad (nets dp and dn): layout/join.tcl places the two drawn blocks as
# they sit (the quad abutting the gm stage's top edge) and extracts the pair and each block alone;
# build/layout/join.txt holds the join's capacitance, the figure of cw_dp and cw_dn in
# spice/wire_loads.spice (included by the Makefile). The build fails when the wire-load file no
# longer holds the drawn figure (to 0.05 fF; a join that extracts below zero, by shielding, is 0).
LAYOUTS += build/layout/join.txt

build/layout/join.txt: layout/join.tcl build/layout/gm_stage.gds build/layout/quad.gds spice/wire_loads.spice
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/join.tcl </dev/null >build/layout/join.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/join.log)"; tail -5 build/layout/join.log; exit 1; }
	@grep '^d[pn] ' $@
	@for n in dp dn; do \
	    drawn=$$(awk -v n=$$n '$$1 == n { v = $$5; if (v < 0) v = 0; print v }' $@); \
	    held=$$(awk -v n=$$n '$$1 == "cw_" n { v = $$4; sub(/f$$/, "", v); print v }' spice/wire_loads.spice); \
	    awk -v a="$$drawn" -v b="$$held" -v n=$$n 'BEGIN { if (a == "" || b == "" || a - b > 0.05 || b - a > 0.05) { \
	        print "join: cw_" n " in spice/wire_loads.spice (" b " fF) is not the drawn join (" a " fF, build/layout/join.txt)"; exit 1 } }' \
	    || { rm -f $@; exit 1; }; \
	done
