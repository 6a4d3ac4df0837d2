"""cotter-track measurement code."""
