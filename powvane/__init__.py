"""Powvane design scripts."""
