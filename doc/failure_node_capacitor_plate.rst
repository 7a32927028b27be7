Node capacitor plate narrower than TopMetal1
============================================

The schematic's ring node capacitors are cap_cmim of 5 µm by 1.33 µm. The kit's PCell draws their top
plate in TopMetal1 1.26 µm wide, under the 1.64 µm minimum width (TM1.a), and the kit's DRC deck reported
it on the first drawing of ``dco_ring``. Each such capacitor is now covered by a TopMetal1 plate 1.71 µm wide
that overhangs the MIM by 0.19 µm on both sides. The overhang adds a little capacitance between the
plates outside the MIM. A capacitor of 1.64 µm or more in its narrow dimension would
need no cover.
