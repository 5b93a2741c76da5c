"""dalyx characteriser."""
