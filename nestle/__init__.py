"""nestle-sigma models and measurements."""
