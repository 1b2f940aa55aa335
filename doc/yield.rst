guard-window: yield checker
===========================

yield/rules.tsv is the group's yield-rule table, a relaxation of the kit's rules that every
cell of the library meets. It doubles contacts on diffusion, on poly and from li1 to met1
wherever a second cut fits, raises four spacings by one 0.005 um grid step, and holds the
standard-cell marker areaid.sc to the cell box. yield/check.tcl proves each built cell
against the table. It runs in Magic's Tcl interpreter on the cell's GDS, the shapes as they
are written for manufacture, and reads the stream itself. Magic's own GDS input merges licon
and mcon cuts that lie 0.17 um apart into one contact area, so the number of cuts cannot be
read back from Magic's types.

Running
-------

``make yield`` checks every cell of the Makefile's CELLS, writes one report a cell to
build/yield/CELL.txt and prints them. It fails when any cell fails, and ``make test`` runs it
beside signoff. One cell is checked with::

    magic -dnull -noconsole -norcfile yield/check.tcl [options] CELL ...

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - option
     - default
     - meaning
   * - ``-table``
     - yield/rules.tsv
     - the rule table
   * - ``-library``
     - cells
     - the library: a cell belongs to it when LIBRARY/CELL/CELL.tcl exists
   * - ``-gds``
     - build/gds
     - the folder of CELL.gds
   * - ``-out``
     - build/yield
     - the folder of the reports

Rules
-----

A contact row names a cut layer, the lower layer it lands on and the upper layer above it.
A landing is one shape of the lower layer less the layers that the cut must keep away from,
so a diffusion landing is one source or drain region and a poly landing is one piece of field
poly. A landing with two or more cuts is doubled. A landing with one cut breaks the row when
two cuts fit on it: both at the kit's size and spacing, enclosed by the lower layer as the
kit requires, at the kit's distance from the keep-out layers and from the cuts of other
landings, and under an upper layer grown to enclose them that keeps the table's spacing from
every other shape of the upper layer. Otherwise the landing counts as single. The upper
layer may grow because it is the wire, while the lower layer is the device or the shape that
is contacted. The kit's figures are held in the checker:

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - cut
     - size and spacing
     - enclosure, all sides and two opposite sides
     - keep-out
   * - licon on diffusion
     - 0.17 and 0.17 um
     - diffusion 0.04 and 0.06 um, li1 0 and 0.08 um
     - 0.05 um from poly (licon.11, standard-cell gate)
   * - licon on poly
     - 0.17 and 0.17 um
     - poly 0.05 and 0.08 um, li1 0 and 0.08 um
     - 0.19 um from diffusion, 0.235 um from diffusion in psdm
   * - mcon on li1
     - 0.17 and 0.19 um
     - li1 0 and 0 um, met1 0.03 and 0.06 um
     - none

A spacing row holds every two shapes of its layer apart by the required value. Shapes that
overlap or share an edge are one shape, and two shapes that meet only at a corner are 0 um
apart. Distances at corners are Euclidean. For each two shapes closer than the required
value, the report gives the least gap and its place.

The frame row requires areaid.sc (81/4) to cover the cell box, the prBoundary (235/4) that
Magic writes from FIXED_BBOX, and to reach nowhere outside it. A cell with no prBoundary, or
with more than one, breaks the row.

Report
------

The first line of a report gives the cell, its verdict, the number of doubled and single
landings over the three contact rows, and the number of rules read. Each broken rule follows
on a line of its own with the rule's id and its place in um::

    gw_dor4_1 pass: 4 doubled and 24 single landings, 8 rules
    gw_dor4_1 fail: 3 doubled and 24 single landings, 8 rules, 1 broken
      yc_mcon at (3.395, 1.740) um: one cut on a 1.385 by 0.955 um landing with room for two

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - exit status
     - meaning
   * - 0
     - every cell passes
   * - 1
     - a cell breaks a rule
   * - 2
     - an error, printed on stderr with the input it names, and no verdict

Each of these is an error: a missing or unreadable table, a table without its header line,
a row with the wrong number of fields, a rule id given twice, an unknown rule kind or layer,
a value that is not a length or lies below the kit's minimum, a contact row that requires
fewer than two cuts or whose upper layer has no spacing row, a missing or truncated GDS, a
GDS without a structure of the cell's name, a structure with paths, references or
non-rectilinear polygons, and a cell that is not in the library.

Limits
------

The room test takes distances as boxes, so near a corner it bars a little more than the kit
does and can call a landing single where a second cut would just fit. A spacing row measures
between shapes. A notch inside one shape is left to the kit's DRC at the kit's value. The
checker reads flat cells only, which is what layout/build.tcl writes.

Tests
-----

tests/test_yield.py draws its cases with tests/cases/yield_cases.tcl in Magic. For each
spacing row a gap at the required value passes and one grid step under it fails, and two
diagonal li1 shapes are checked at 0.177 and 0.170 um. Of two gaps between the same two
shapes, the lesser is reported whether it lies first in x or in y. For each contact row a landing that
just holds two cuts fails with one cut, a landing one grid step shorter passes with one, and
two cuts pass. Further cases grow met1 towards another met1 shape and shorten a source region
up to a gate, each on both sides of its limit. The frame row is checked on a case with a
standard-cell device and one without, on a copy of gw_dor4_1 without areaid.sc and on one
whose marker reaches one grid step past the cell box, and on a copy without its cell box.
An L-shaped polygon written by klayout is read as its rectangles. Each error above has its
test. The
fault yield_contact_deleted of signoff/guard_window.toml deletes the second mcon of X's pair
in gw_dor4_1, and signoff's faults check requires the checker to report it.
