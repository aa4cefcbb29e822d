# datasheet

@generated@

@section architecture Block diagram@

@section architecture Ports@

@section architecture Registers@

@run@

@rows@

@unmet@

@plots@
