"""The bottom layer"""
VALUE = 1
