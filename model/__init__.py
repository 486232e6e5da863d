"""Phase-domain model of the tile clock generator."""
