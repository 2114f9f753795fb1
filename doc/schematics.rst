Schematics
==========

The five analog leaves (``bandgap_core``, ``error_amp``, ``startup``, ``output_buffer`` and
``power_down``) are xschem sheets under ``xschem/``, edited in xschem. Each group of devices sits
under a short text that gives the reason for its size. Every pin is joined by a net label, so a
sheet reads without wires.

Emitter and resistor arrays are vectored instances, so each leaf fits on one sheet:

- ``Q1[0:15]`` and ``Q2[0:127]`` in the core, ``QCOPY[0:15]`` and ``QTWIN[0:31]`` in the start-up.
- Each rppd string is one instance, for example ``R3[0:55]`` with its plus pin on ``vbg,r3_[1:55]``
  and its minus pin on ``r3_[1:55],VSS``.

xschem writes one netlist line a unit (``XQ2[0]`` to ``XQ2[127]``). Each unit is its own instance
and gets its own draw of the kit's emitter-area and sheet-resistance mismatch, which the spread
budget depends on. ``tests/test_schematics.py`` counts the units of each core array and walks each
core string from its top to its bottom.

Change from typed sheets
------------------------

The sheets were first typed out by per-cell Python scripts, which overwrote any edit made in
xschem. The scripts were run one last time with each array written as one vectored instance, then
removed, and the sheets they wrote became the source. The netlists before and after are the same circuit. This was checked by
netlisting both with ``make netlists`` and comparing each leaf with Netgen, using the kit's setup:

.. code-block:: sh

   git archive ece0237 | tar -x -C /tmp/before && make -C /tmp/before netlists
   make netlists
   for cell in bandgap_core error_amp startup output_buffer power_down; do
     netgen -batch lvs "/tmp/before/build/$cell.spice $cell" "build/$cell.spice $cell" \
       $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/compare_$cell.out
   done

Every leaf ended "Circuits match uniquely" with the same device counts before merging (for
example 144 npn13G2 and 264 rppd in ``bandgap_core``, 195 rppd and 48 npn13G2 in ``startup``).
Netgen merges series and parallel units before it compares, so the device lines were also
compared one by one, with instance names set aside and ``r1_[3]`` read as ``r1_3``. Every leaf had
the same lines. Only the names of the string units and of the nodes inside the strings changed.
