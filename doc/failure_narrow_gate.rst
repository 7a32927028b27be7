Floating gate on the narrow bias resistor devices
=================================================

The gate bar of every device was first drawn 0.12 µm beyond the active edge found from its width. The
0.15 µm nmos of the ckv buffer's bias resistor (``xmrn``, l = 4 µm) has wider active under its contacts, so
the bar missed the end of its gate poly and the gate floated. LVS on the ring reported port vdda short of
one nmos gate. The scripts now read the active, poly and Metal1 stripes from each PCell as placed, start the
gate bar 0.08 µm from the active, and extend the Metal1 stripes from 0.1 µm inside the device.
