Ring node wiring too long on the first drawing
==============================================

The first drawing of ``dco_ring`` ran its unstarved ring at 2419 MHz at ss_125C_1v14 against at least
2700 MHz (``benches/ring.sp`` on the extracted layout, against 2955 MHz on the schematic). Each ring node
carried about 30 fF of wiring against the schematic's 3 fF estimate. Its channel track ran 46 µm, out to the
coupling capacitor of the ckv buffer, beside the tracks of the other two nodes. The pmos row was aligned on
its active edge, so the 4 µm ring fingers sat about 6 µm away from the channel under the 10 µm mirror
fingers.

Every row now keeps its gate bars on one line next to the channel. The node capacitors are turned and placed
over their own stages, the coupling capacitor sits above them, and each ring node's track lies between a
supply track and vn or vp. Each node now carries 20.4 to 20.5 fF of wiring, and a3, which also feeds the
buffer, carries 25.8 fF. The unstarved ring runs at 2831 MHz at ss_125C_1v14 on the extracted layout.
