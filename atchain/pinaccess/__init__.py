"""Pin-access report: OpenROAD's pin_access on every cell at every placement, counted by exclusion."""
