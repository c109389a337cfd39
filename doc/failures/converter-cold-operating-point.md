# No operating point at the fast cold corner

## Seen

At ff, 0.735 V and -40 C the DC operating point of the converter deck fails: gmin stepping, true
gmin stepping, source stepping and the transient operating point all give up, and every node goes
to NaN. The typical and slow corners converge without a shunt. Run alone at ff, fvc converges and
so does the bias deck, but fvc_seq with fvc does not, from reset (EN low) with `.nodeset` on every
flop, with `.ic` on every node of fvc_seq, or with `itl1=2000`, which ran over 5 CPU-minutes
without an answer. A shunt of 1 Tohm or 1 Pohm on every node does not help, 10 Gohm does.

## Cause

Part of it is the kit's NOR3xp33_ASAP7_75t_L. With all three inputs high its two PMOS stack nodes
sit between off devices, and a lone NOR3 with its inputs tied to VDD has no operating point at ff
and -40 C (NOR2, NOR4, AOI21, AO21 and the inverters converge alone). The counter's NEXT3 was such
a NOR3 of Q2N, Q1N and Q0N, all high at reset. The rest was not found. Removing single kit cells or
single flops of fvc_seq does not make the deck converge, so more than one stage of it is involved.

## Fix

NEXT3 is now a NOR2 of Q2N and the inverted CARRY. The converter bench no longer sets `rshunt` at
any corner (a 10 Gohm shunt droops a hold by about 10 mV over a comparison) and starts with EN low
and `.nodeset` on the flops, so it runs at tt and ss and fails at ff. The operating point at ff
without a shunt is still open.
