"""Timing arcs of our cells and the kit's own timing tables."""
