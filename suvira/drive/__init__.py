"""Drive step."""
