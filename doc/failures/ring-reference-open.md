# Ring reference diode not connected to its bias pin

The first netlist of the ring cell named the reference diode's node nref,
which was not the cell's ib_ring port, so the bias current went nowhere and
the whole ring drew only the bench's 10 µA. The operating point showed it at
once (ib_ring at 10 µV).

Fix: the reference diode and every mirror gate now sit on ib_ring itself.
