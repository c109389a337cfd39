# divps: illegal cycles of the programmable Johnson counter

## Seen

The first form of the program counter fed back NOR(q3, q2) for P = 5, not q3 for P = 6,
NOR(q4, q3) for P = 7 and not q4 for P = 8. An exhaustive walk of the 16 states
found a second cycle of length 2 at P = 6 and a second cycle of length 8 at P = 8, so
a start outside the main cycle would divide by the wrong ratio for ever.

## Cause

A plain Johnson counter is not self-correcting. The odd lengths recover, the even
lengths keep the alternating states in their own loop.

## Fix

The feedback also forces a 0 into q1 whenever q1 is low and q2 or q3 is high
(f4 = OAI21(q2, q3, z1)). This term is 0 in every legal state where the next q1 must be
1, and the walk of all 16 states then reaches the single main cycle for P = 5 to 8.
EN low still resets every flop to 0, which is a legal state for every P.
