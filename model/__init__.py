"""okaskew edge-by-edge model."""
