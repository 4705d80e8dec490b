{% extends "cell.sp.j2" %}
