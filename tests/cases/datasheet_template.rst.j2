.. Generated from a known template.

Gain
====

The gain is {{ gain|number }} dB at {{ corner }}, and
{% if cells|length == 0 %}
no cell is drawn
{% else %}
{{ cells|join(" and ") }} {{ "is" if cells|length == 1 else "are" }} drawn
{% endif %}
within the limits of every row that the run holds over the corners and the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 20 10

   * - Corner
     - Gain, dB
{% for corner, value in rows %}
   * - {{ corner }}
     - {{ "" if value is none else value|number }}
{% endfor %}

::

   {{ nodeset }}
