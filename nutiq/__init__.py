"""nutiq bench and budget code."""
