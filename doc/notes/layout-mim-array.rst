Rules met while drawing the MIM array and stage cell
====================================================

The MIM array and the stage cell each took several DRC rounds before they
were clean. The rules that caught them were these, and the script now keeps
each one.

- A lone 0.34 um square via1 area fails the metal enclosure rules, so the
  stage cell draws every via1 with 0.03 um of extra metal1 and metal2 around
  it.
- A tap contact needs its tap diffusion 0.12 um and its local interconnect
  0.08 um beyond the contact area.
- Metal4 wider than 3 um needs 0.4 um of spacing, not 0.3 um, which set the
  gap between the top-plate straps and the trunks.
- A MIM capacitor must lie 1.34 um from any metal3 that is not its own bottom
  plate. The first vss shields between the columns were drawn on metal3 and
  failed this, so they are now on metal4, tied to the bottom-plate bridges by
  via3.

The generator always draws a bottom-plate contact strip on one side of a unit.
The units are placed turned by 270 degrees, so that the strips lie along the
top edges and the column sides stay free for the top-plate trunks.
