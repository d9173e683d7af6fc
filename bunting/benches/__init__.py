"""Command benches run by signoff."""
