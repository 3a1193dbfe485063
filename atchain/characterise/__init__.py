"""Liberty for the library's cells from ngspice runs on their extracted netlists."""
