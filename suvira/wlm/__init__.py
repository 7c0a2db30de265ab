"""Wire-load step."""
