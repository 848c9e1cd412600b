"""Gasket measurement package"""
