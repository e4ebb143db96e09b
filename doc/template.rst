Cell template
=============

Every tarc cell is two sg13g2_stdcell rows tall. The lower row is drawn as the kit draws its cells,
and the upper row is its mirror image about the middle rail, so a cell has VSS on both outer rails
and one VDD rail in the middle. The template is drawn by ``layout/template.py``; each cell's
generator adds its transistors, poly and Metal1 on top of it.

The numbers below were read off sg13g2_inv_1 stacked on its own mirror image. Because its rails,
tie strips, pSD edges and NWell line up exactly with ours, a kit cell placed in either row beside a
tarc cell meets the same rail, well and implant edges.

.. code-block:: text

     y (um)
     7.78 +------------------------------------------+  Metal1 VSS rail, 7.34 to 7.78
     7.74 |::::::::::::::::::::::::::::::::::::::::::|  pSD over the tie strip, 7.38 to 7.74
     7.56 |=== VSS ===  tie Activ 7.41 to 7.71  =====|
          |                                          |
          |      NMOS band (upper row)               |
          |                                          |
     5.81 |~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|  NWell top
     5.80 |::::::::::::::::::::::::::::::::::::::::::|  pSD over the upper PMOS band, 3.96 to 5.80
          |      PMOS band (upper row)               |
     3.96 |::::::::::::::::::::::::::::::::::::::::::|
     3.78 |=== VDD ===  tie Activ 3.63 to 3.93, n+ ==|  Metal1 VDD rail, 3.56 to 4.00
     3.60 |::::::::::::::::::::::::::::::::::::::::::|
          |      PMOS band (lower row)               |
     1.76 |::::::::::::::::::::::::::::::::::::::::::|  pSD over the lower PMOS band, 1.76 to 3.60
     1.75 |~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|  NWell bottom
          |                                          |
          |      NMOS band (lower row)               |
          |                                          |
     0.00 |=== VSS ===  tie Activ -0.15 to 0.15  ====|  Metal1 VSS rail, -0.22 to 0.22
    -0.18 |::::::::::::::::::::::::::::::::::::::::::|  pSD over the tie strip, -0.18 to 0.18
          +------------------------------------------+
          x = 0                              x = width (a multiple of 0.48)

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 7.56 um, two 3.78 um rows
   * - site
     - ``tarc_DoubleSite``, 0.48 um by 7.56 um, CLASS CORE, SYMMETRY X Y (``views/lef/tarc_site.lef``)
   * - width
     - a multiple of 0.48 um
   * - rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS), 3.78 (VDD) and 7.56 um (VSS), the full width
   * - tie strips
     - Activ 0.30 um wide centred on each rail, contacts 0.16 um square on a 0.48 um pitch from
       x = 0.16 um
   * - NWell
     - y = 1.75 to 5.81 um, 0.24 um past each side of the cell
   * - pSD
     - y = -0.18 to 0.18, 1.76 to 3.60, 3.96 to 5.80 and 7.38 to 7.74 um, 0.07 um past each side;
       the VDD tie strip stays n+
   * - boundary
     - prBoundary (189/4) over the whole cell
   * - pins
     - Metal1, each holding at least one point of the routing grid (0.48 um in x, 0.42 um in y from
       the cell origin) where a Via1 fits with its Metal1 enclosure (0.01 um, and 0.05 um at two
       opposite ends)

The rail width and the pSD edges are fixed by the template and not by a cell. A poly line may cross
the VDD rail where a cell needs it: the generator asks the template for a gap in the middle tie
strip, which then keeps its contacts on either side. Gaps less than 0.41 um apart are joined, since
a shorter piece of the 0.30 um strip is under the minimum Activ area (Act.d).

No metal of a cell crosses a rail. The block's power grid drops a via stack onto a Metal1 rail
wherever a stripe crosses it, with a Metal2 pad as wide as the rail, and OpenROAD's power grid
generator does not look at a cell's obstructions. So a cell's Metal2 keeps one Metal2 space
(0.21 um) from each rail's 0.44 um band, and ``tarc build`` refuses a layout that breaks this
(``Abstract.metal2_on_rails`` in ``tarc/lef.py``). Because the template is symmetric about the VDD
rail, a generator may also draw a part of a cell upside down (``template.Upside``), with its rows
swapped; tarc_cc_rca4 does so for its odd bits, so that each carry link stays in one row.

Rows of a block alternate R0 and MX, and a double-height cell spans an R0 row and the MX row above
it, so its lower edge always sits on a VSS rail. The cell is symmetric about its middle rail, so both
orientations keep VSS outside and VDD in the middle. In OpenROAD the site is added with
``initialize_floorplan -additional_sites tarc_DoubleSite`` (ORFS: ``ADDITIONAL_SITES``).

Transistors are the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``, drawn by the SG13_dev PCells
``nmos`` and ``pmos`` at 0.13 um length. The generators keep only the layers that the kit's decks
read, and drop the PCells' marker layers (HeatTrans, TEXT, Substrate) and their source and drain pin
shapes, which would otherwise read as extra ports.

Placed and routed cells
-----------------------

The mirror cells are drawn by hand, wire by wire. tarc_cc_manch4 has too many nets for that, so its
generator only places the devices and the router wires them. ``layout/place.py`` takes a list of
devices, each a gate column at some x in one of four bands (lower n, lower p, upper p, upper n) with
the nets on its diffusion. Devices one pitch (0.51 um) apart share their diffusion, supply
diffusion is strapped straight to its rail, and a gate column may run across the VDD rail to gate
devices in both rows. Each band's devices grow inwards from the band's outer edge, 0.30 um inside
the template's pSD edges, so narrower devices leave a taller channel.

``layout/route.py`` then joins the rest of every net on an 85 nm grid, which holds the device pitch
and half of it. It uses Metal1, mostly up and down between the bands, and Metal2, mostly along the
row, and it places the poly contact of each gate column itself, centred on the column or 0.11 um to
either side so that a diffusion strap beside it can still pass. The metal that the generator drew
is a wall for every other net, grown by the spacing and half a wire. Wires of other nets are only a
cost, and the router routes every net again, at a cost that rises with each pass and with how often
a place was contested, until no two nets come too close (negotiated congestion, as PathFinder does
for FPGAs). Only the nets near a clash are routed again after the first pass, and the number of
passes is fixed, so a build always gives the same wires. A net that finds no path at all, or clashes
left after the last pass, stop the build with the nets named.

tarc_cc_dyn4 keeps its whole dynamic network in the lower row, because its carry nodes are joined
through diffusion and no metal crosses the VDD rail. To fit, its generator lets a gate column stop
short: an n device's column ends in the lower channel, under a p device of another gate whose
column comes down from the upper channel, so that both share one x. The two fingers of a device
that lie side by side may also be joined by a poly bar just past their Activ (``Placement.bar``),
and then take one contact.

After routing, the router fills gaps narrower than the spacing between pieces of one net, squares
off the neck where one wire steps aside from another of its net by less than its width, and widens
a lone via landing or contact pad that is under the minimum area. The Metal2 rule above holds for
every routed wire, and the kit's deck in signoff judges the result.
