"""posxtal design equations, measurements and command benches."""
