"""Path side: wires, SPEF, path designs and OpenSTA timing."""
