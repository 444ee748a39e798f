"""empix: sizing, netlists and layouts of pixel readout channels."""
