"""The leaf's sibling"""
VALUE = 2
