"""A package whose two modules import each other"""
