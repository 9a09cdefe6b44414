"""nipdrive measurement package"""
