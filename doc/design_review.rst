Second review of the plan: cases and what became of them
========================================================

Three cases were found by reading the plan and the specification, before simulation. Each is
entered here with what the design does about it and the run that shows it. Figures are from the
schematic (no cell is drawn yet); the run is named beside each.

Case 1 - the half cell did not centre the trim
----------------------------------------------

As planned, the half cell moved in the search exactly as in frames, so it shifted both alike and
the held residual stayed between 0 and +1 LSB (with the LSB at +30 % and the other terms, 2.2 mV
against the 2 mV limit). The stated move also gave ``code - 32 - 1/2``, not ``+ 1/2``.

Held: yes. Fixed in the controller (``rtl/col_ctrl.sv``): the half cell ``H`` stays at VTRIML in
phase R and through the whole search, so the search truncates (residual 0 to +1 LSB); in frames
and dark frames it steps to VTRIMH with the plates, one cycle after S1 opens, taking half an LSB
off: ``OUT = VOUT0 + 4 dVcol - LSB (code - 32 + 1/2 [frames only]) + residual``, residual within
+-0.5 LSB. Runs (CI run of this revision): ``calsign`` (search from a forced -12 mV and +12 mV
residual) ends at +0.24 to +0.72 mV, inside 0..+1 LSB as a truncating search should, at tt,
ss_hot and ff_cold; ``offset`` dark frames after the search read -1.15..-0.05 mV at tt and
-1.27..+0.53 mV at ff_cold. They sit ~0.35 mV (tt) and ~1.4 mV (ss_hot) below the calibration's
own residual less half an LSB, a shift not yet explained, so the rounding is not yet shown
centred; ss_cold fails for another cause (the bias starts too late, DR-5). Both stay in
``signoff/pending``.

Case 2 - reset release lifts FD above VDDA
------------------------------------------

The pMOS reset's gate edge at release pushes FD above VDDA (budgeted before as a drop). With SEL
below the source follower, the lift comes off SEL's overdrive; and with FD above VDDA the reset
pMOS conducts from FD during the transfer, differently for dark, faint and full frames. Neither
the gain row (column swing) nor the INL row (column ramp) sees it.

Held: yes. The feedthrough is budgeted as positive; SEL stays below the source follower (the
drain-side option is dropped). The pixel was resized against a new row at every corner,
``pixel_faint_light``: column response per unit of transferred photocharge, faint light (~25 mV)
over full light (~280 mV), within 0.97..1.03. First cut 0.91-0.94 at three corners; after SEL
10u/0.5u (its drop 6 mV at the top, 3.5 mV at the bottom) and TX and RST at minimum size (FD at
VDDA + 0.045 V after release, + 0.10 V while TX is high; RST's conduction 2 pA, was 33 pA), the
``pixel`` bench reads 0.992 tt, 0.991 ss_hot, 0.995 ss_cold and 0.988 ff_cold in the CI run of
this revision. FD still sits above VDDA
while RST is off; no arrangement of a pMOS reset with gates swinging 0..VDDA removes that.

Case 3 - noise and settling not tied to the extracted core
----------------------------------------------------------

The specification judges noise and settling on the extracted core, but the plan ran them only in
the configuration of kind models (schematics), and the extracted configuration had one row per
drawn block.

Held: yes, for the plan. Not built yet: the core (cds_ota, cds_caps) is not drawn. Every figure of
``signoff/colreadout.toml`` is printed by signoff as "on the schematic", and the README's table
says so. When the core is drawn, ``signoff/core.toml`` (kind analog) runs the ``noise`` and
``settle`` benches with the extracted cds_ota and cds_caps together, at every corner, with the
locked limits. That configuration stands on the pending list (``core``) until then.
