"""khutap's own measurements and bench helpers (product code, with tests in tests/)."""
