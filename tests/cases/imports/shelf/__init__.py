"""A package whose catalogue and parts import each other through parts/__init__.py"""
