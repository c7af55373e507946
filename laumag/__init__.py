"""Laumag measurement helpers for bench post scripts and sizing runs."""
