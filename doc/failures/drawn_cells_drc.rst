DRC errors in the first drawn cells
===================================

The first passes of the three layout scripts failed DRC. Each error was mended in the script
before the cell was signed off, and none changed a device.

MIM spacing (core, boost_p)
---------------------------

The ``x`` route on met3 in the core ran 1.1 um from the Cc array, and the met3 island that takes
the boost_p top plate down sat 0.4 um from its capacitor. The kit's KLayout deck asks for 1.2 um
from the bottom plate (capm.2b_a) and Magic for 1.34 um from capm (capm.11). The route and the
island now keep 1.4 um, and the boost_p capacitor moved 1 um to the right to make room.

Met3 area (core)
----------------

The met3 pads of the via stacks that tie the Cc bottom plates to the substrate ring were 0.4 um
squares, 0.16 um2 against a minimum of 0.24 um2 (m3.6). They are now 0.5 um squares.

Via1 spacing (boost_n)
----------------------

The ``out`` strips of the load and of the pair land 0.2 um apart on the ``out`` rail, closer than
two via1 cuts may be (via.2). A strip that lands within 0.5 um of a via already on its rail now
joins that via on met1.

N-well notches (boost_p)
------------------------

Each generated pfet brings its own n-well, and those reached below the drawn well of the mirror
load, leaving 0.46 um notches between fingers (nwell.2a). The drawn well now covers them.

Met1 spacing (boost_p)
----------------------

The met1 tie on each pair dummy's gate stopped 0.1 um above the wire rising from the substrate
ring, under the 0.14 um rule (m1.2). The tie now runs down the whole source column.
