Design notes
============

Each note records a design failure met while building lisca, with its cause
and its fix.

Strap resistors shorted by node names
-------------------------------------

The first bank netlist named the slice's own pad node ``pad1`` beside the
bank port ``PAD1``, with the pad strap between them. ngspice folds node names
to lower case, so both ends of every strap were one node and the straps
carried nothing. This was seen on reading the netlist before its first run.
The slice-side nodes are now ``padi1`` to ``padi8``, ``vdds1`` to ``vdds8``
and ``vsss1`` to ``vsss8``, which differ from every port name.
