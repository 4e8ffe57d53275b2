# ======================================================================
# layout.mk  Drawn cells from their Magic scripts
# ======================================================================

LAYOUT_BUILD := $(BUILD)/layout
DRAWN_CELLS  := nv_ea nv_gmz
MAGIC_RC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN_CELLS:%=$(LAYOUT_BUILD)/%.gds)

# ----------------------------------------------------------------------
# Magic in batch, one script a cell
# ----------------------------------------------------------------------
# The script writes CELL.gds into the folder it runs in
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) \
	    > $*.magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*, see $(LAYOUT_BUILD)/$*.magic.log"; exit 1; }
