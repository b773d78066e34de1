# .noise session stopped on a singular matrix at the DCO clock buffer

The .noise runs hold every ring node and the ring supply with sources at each of 32 bias
points of a cycle. Where p3 is held near mid-rail, the inner node of the DCO's clock
buffer (ck_b) has no DC path, and the operating point printed "singular matrix" at ck_b
before dynamic gmin stepping found it. The bench support treats that line as fatal, so
the first session failed at its fifth point though every point had solved.

Fix: the session's log is read one analysis at a time, and the operating point's warnings
are dropped only from an analysis that reports its gmin or source stepping completed.
Every other check of the log stays, and each point's output file must be present and
whole.
