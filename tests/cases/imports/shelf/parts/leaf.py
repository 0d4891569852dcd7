"""One part"""
LEAF = "leaf"
