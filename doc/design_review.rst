Second review of the plan
=========================

Two cases on the gain-cell buffer came from a second reading of the plan. Both were simulated on a bare read column with ``doc/review/run.sh``: eight lvt read devices of W = 0.42 um and L = 0.35 um on a 10 fF read bit line precharged to vdd, the stored levels applied as sources on the read gates, and the selected read word line pulled to 0 V at 1 ns. The gain cell and the array are not built yet, so both cases are open and stand in the pending rows of the array and of its pattern row.

A column of ones clamps its own read bit line
---------------------------------------------

When every cell of a column holds a one, the unselected read devices have their gates near 1.55 V and their sources on the read word line at vdd. As the bit line falls they turn on and pull it back, and it settles where the selected device and the seven others balance.

============  ==========  ====================  =================
Corner        Ones        Stored one            Bit line settles
============  ==========  ====================  =================
tt_27_1v20    8 of 8      1.55 V                0.64 V
tt_27_1v20    4 of 8      1.55 V                0.49 V
ss_m40_1v08   8 of 8      1.45 V                0.53 V
ff_85_1v32    8 of 8      1.65 V                0.75 V
============  ==========  ====================  =================

A sense inverter that trips near 0.6 V reads the all-ones column as zero at tt and ff, while a checkerboard reads correctly. The case holds. The rule for the array: the pattern bench reads every row of a freshly written all-ones column and of an all-zeros column at every corner, and the design either places the sense trip above the clamped level of every corner or adds a read-select device to the cell so that unselected cells can't drive the bit line. A raised read word line low level, one of the two ways out of R3, raises the clamp further and must be checked with it.

Read data is valid only for a while
-----------------------------------

The sensed output comes from an inverter on a floating precharged bit line with no keeper or latch. Reading a zero stored at 0.3 V at ff_85_1v32, the selected read device still leaks, and the bit line falls from 1.32 V to 1.12 V in the first 100 ns, about 2.5 mV/ns, so it crosses a 0.6 V trip within about 0.3 us. With a zero stored at 0.2 V it falls 20 mV in the same time, which still reaches the trip within a few microseconds. A user who holds the row selected and shifts eight bits out of q over 8 us would send these zeros as ones. The case holds. The rule for the array: its datasheet states the earliest and latest time after the read word line falls at which q is valid, and the pattern bench samples q at both times at every corner, or the design adds a keeper or an output latch so that q holds for as long as the row is selected.

Resolution
----------

1. The sense inverter of each column trips between 0.554 vdd and 0.694 vdd over the 19 corners, above the all-ones clamp. The pattern bench reads every row of an all-ones column, an all-zeros column and a checkerboard after extraction at every corner, and the least read margin, 103.8 mV at ff_85_1v32, is that of the all-ones column at the early sample (array document, sections Sense trip and Results).
2. The array has no keeper or latch. The pattern bench samples ``q`` at 50 ns and at 8 us after ``rwl`` falls, at every corner after extraction, with no error.
