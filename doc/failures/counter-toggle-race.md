# Counter toggle stage counted both clock edges

The first static toggle stage fed its master transmission gate from the bit node,
which only a weak keeper holds while the slave gate is shut. When the master gate
opened on the falling clock, the bit node and the master node shared charge through
it, and both keepers were too weak to hold their side. In the counter unit run at
tt with the counted clock at 7.6 GHz, bit 0 toggled on both clock edges and the
upper bits stopped.

The master gate is now driven from the carry, the output of a full inverter, and
the slave gate from the master's inverter, so every gate is driven by a strong node
and only the keepers' own nodes are weak. The stage grew from 12 to 14 devices,
and the same run counted every edge afterwards.
