"""Stack step."""
