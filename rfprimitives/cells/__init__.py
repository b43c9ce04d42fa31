"""The primitives, one module a kind, each with its record fields, checks, ports and drawing; kinds reads any record."""
